Operating point
===============

Made by ``make op-table``, which runs ``signoff sim design/design.toml op --corner CORNER --schematic``
on the schematic at each corner. Margin is abs(VDS) - VDSsat of one device of each kind, in mV,
with VT beside it.

==========================  ==============  ===================  ==================  ===================
device                      tt margin / VT  ss_cold margin / VT  ss_hot margin / VT  ff_cold margin / VT
==========================  ==============  ===================  ==================  ===================
input tail (R6)             198 / 624       91 / 700             141 / 550           259 / 670          
input pair                  332 / 684       205 / 732            289 / 606           395 / 737          
input load                  1000 / 1030     1121 / 1146          845 / 890           1104 / 1123        
MN                          91 / 1031       140 / 1146           61 / 890            118 / 1123         
MCN                         620 / 979       771 / 1124           441 / 834           729 / 1071         
MCP                         551 / 694       246 / 770            509 / 620           640 / 741          
MP                          172 / 587       188 / 662            144 / 513           194 / 633          
MP diode                    542 / 587       607 / 662            480 / 513           585 / 633          
MN copy                     1037 / 1030     846 / 1146           864 / 890           1209 / 1123        
CM current                  1095 / 991      887 / 1119           935 / 843           1259 / 1088        
MOP                         812 / 919       744 / 1066           699 / 764           919 / 1017         
MON                         822 / 623       749 / 700            706 / 549           929 / 670          
CMFB tail                   174 / 624       71 / 700             111 / 550           238 / 670          
CMFB pair                   498 / 679       336 / 728            495 / 599           534 / 732          
CMFB load                   912 / 992       1051 / 1119          734 / 844           1033 / 1089        
AuxN follower (R2)          648 / 758       750 / 792            531 / 670           728 / 818          
AuxN follower cascode (R2)  823 / 1038      666 / 1156           632 / 901           991 / 1130         
AuxN shunt                  744 / 624       557 / 700            606 / 550           880 / 669          
AuxN input                  646 / 758       750 / 792            528 / 670           727 / 818          
AuxN output cascode (R8)    365 / 640       72 / 707             291 / 580           463 / 676          
AuxN output sink (R8)       63 / 588        57 / 664             58 / 515            70 / 633           
AuxP follower (R2)          1014 / 1033     1178 / 1149          805 / 892           1153 / 1126        
AuxP follower cascode (R2)  549 / 673       280 / 743            476 / 610           643 / 713          
AuxP shunt                  428 / 994       146 / 1122           385 / 845           506 / 1091         
AuxP input                  1012 / 1033     1174 / 1149          805 / 892           1152 / 1126        
AuxP output cascode (R8)    583 / 1075      401 / 1184           412 / 941           735 / 1167         
AuxP output source (R8)     69 / 1031       67 / 1148            64 / 891            84 / 1124          
==========================  ==============  ===================  ==================  ===================

===============  ====  =======  ======  =======
node (mV)        tt    ss_cold  ss_hot  ff_cold
===============  ====  =======  ======  =======
o1p              872   544      850     952    
xp               1563  1369     1383    1737   
yp               248   244      243     255    
gcn_p            630   283      609     700    
gcp_p            961   1008     919     997    
vref_hi          1558  1363     1378    1732   
vref_lo          251   246      246     257    
vpre             873   552      849     953    
m_p              655   388      598     751    
tail             272   145      241     316    
auxn_p           812   606      697     934    
auxn_shunt_gate  638   684      599     669    
auxp_p           1292  1408     1138    1405   
auxp_shunt_gate  812   493      796     877    
===============  ====  =======  ======  =======

The operating point starts from the nodesets of ``benches/nodesets.inc``. The table below compares
every node of the driver with the same node after 10 us of transient at rest (the rest bench of
``design/design.toml``), and says whether ngspice fell back to its transient operating point.

=======  =====  ==================  ===============  ==================
corner   nodes  worst node          difference (mV)  transient fallback
=======  =====  ==================  ===============  ==================
tt       145    xamp.xauxp.p        0.054            no                
ss_cold  145    xamp.o1n            0.070            no                
ss_hot   145    xamp.xbias.hi_link  0.001            no                
ff_cold  145    xamp.xauxp.p        0.075            no                
=======  =====  ==================  ===============  ==================
