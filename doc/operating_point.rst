Operating point
===============

Made by ``make op-table``, which runs ``signoff sim design/design.toml op --corner CORNER --schematic``
on the schematic at each corner. Margin is abs(VDS) - VDSsat of one device of each kind, in mV,
with VT beside it.

==========================  ==============  ===================  ==================  ===================
device                      tt margin / VT  ss_cold margin / VT  ss_hot margin / VT  ff_cold margin / VT
==========================  ==============  ===================  ==================  ===================
input tail (R6)             199 / 624       92 / 700             142 / 550           260 / 670          
input pair                  331 / 684       204 / 732            288 / 606           394 / 737          
input load                  1000 / 1030     1121 / 1146          845 / 890           1104 / 1123        
MN                          91 / 1031       140 / 1146           61 / 890            118 / 1123         
MCN                         620 / 979       771 / 1124           442 / 834           728 / 1071         
MCP                         551 / 694       245 / 770            508 / 620           641 / 741          
MP                          172 / 587       188 / 662            144 / 513           194 / 633          
MP diode                    542 / 587       607 / 662            480 / 513           585 / 633          
MN copy                     1037 / 1030     846 / 1146           864 / 890           1209 / 1123        
CM current                  1094 / 991      887 / 1119           934 / 843           1259 / 1088        
MOP                         809 / 919       741 / 1066           694 / 764           917 / 1017         
MON                         825 / 623       752 / 700            710 / 549           931 / 670          
CMFB tail                   175 / 624       72 / 700             112 / 550           239 / 670          
CMFB pair                   488 / 679       328 / 728            482 / 599           526 / 732          
CMFB load                   918 / 992       1056 / 1119          742 / 844           1037 / 1089        
AuxN follower (R2)          648 / 758       750 / 792            531 / 670           728 / 818          
AuxN follower cascode (R2)  823 / 1038      666 / 1156           632 / 901           991 / 1130         
AuxN shunt                  744 / 624       557 / 700            606 / 550           880 / 669          
AuxN input                  646 / 758       750 / 792            528 / 670           727 / 818          
AuxN output cascode (R8)    365 / 640       72 / 707             291 / 580           463 / 676          
AuxN output sink (R8)       63 / 588        57 / 664             58 / 515            70 / 633           
AuxP follower (R2)          1014 / 1033     1178 / 1149          805 / 892           1153 / 1126        
AuxP follower cascode (R2)  549 / 673       280 / 743            476 / 610           643 / 713          
AuxP shunt                  429 / 994       146 / 1122           385 / 845           506 / 1091         
AuxP input                  1012 / 1033     1174 / 1149          805 / 892           1152 / 1126        
AuxP output cascode (R8)    583 / 1075      401 / 1184           412 / 941           735 / 1167         
AuxP output source (R8)     69 / 1031       67 / 1148            64 / 891            84 / 1124          
==========================  ==============  ===================  ==================  ===================

===============  ====  =======  ======  =======
node (mV)        tt    ss_cold  ss_hot  ff_cold
===============  ====  =======  ======  =======
o1p              872   543      849     952    
xp               1563  1369     1383    1737   
yp               248   244      243     255    
gcn_p            630   283      609     700    
gcp_p            961   1008     919     997    
vref_hi          1558  1363     1378    1732   
vref_lo          251   246      246     257    
vpre             876   552      851     956    
m_p              655   388      598     751    
tail             273   146      242     317    
auxn_p           812   606      697     934    
auxn_shunt_gate  638   684      599     669    
auxp_p           1292  1407     1138    1405   
auxp_shunt_gate  812   493      796     877    
===============  ====  =======  ======  =======

The operating point starts from the nodesets of ``benches/nodesets.inc``. The table below compares
every node of the driver with the same node after 10 us of transient at rest (the rest bench of
``design/design.toml``), and says whether ngspice fell back to its transient operating point.

=======  =====  ==================  ===============  ==================
corner   nodes  worst node          difference (mV)  transient fallback
=======  =====  ==================  ===============  ==================
tt       135    xamp.xauxp.rcp      0.000            no                
ss_cold  135    xamp.o1n            0.000            no                
ss_hot   135    xamp.xbias.hi_link  0.001            no                
ff_cold  135    xamp.gcn_p          0.000            no                
=======  =====  ==================  ===============  ==================
