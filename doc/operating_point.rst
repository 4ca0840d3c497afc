Operating point
===============

Made by ``make op-table``, which runs ``signoff sim design/design.toml op --corner CORNER --schematic``
on the schematic at each corner. Margin is abs(VDS) - VDSsat of one device of each kind, in mV,
with VT beside it.

==========================  ==============  ===================  ==================  ===================  ==================
device                      tt margin / VT  ss_cold margin / VT  ss_hot margin / VT  ff_cold margin / VT  ff_hot margin / VT
==========================  ==============  ===================  ==================  ===================  ==================
input tail (R6)             198 / 624       91 / 700             141 / 550           259 / 670            150 / 520         
input pair                  332 / 684       205 / 732            289 / 606           395 / 737            269 / 579         
input load                  1000 / 1030     1121 / 1146          845 / 890           1104 / 1123          829 / 866         
MN                          91 / 1031       140 / 1146           61 / 890            118 / 1123           38 / 866          
MCN                         620 / 979       771 / 1124           441 / 834           729 / 1071           398 / 779         
MCP                         551 / 694       246 / 770            509 / 620           640 / 741            539 / 591         
MP                          172 / 587       188 / 662            144 / 513           194 / 633            144 / 485         
MP diode                    542 / 587       607 / 662            480 / 513           585 / 633            458 / 485         
MN copy                     1037 / 1030     846 / 1146           864 / 890           1209 / 1123          861 / 866         
CM current                  1095 / 991      887 / 1119           935 / 843           1259 / 1088          943 / 812         
MOP                         812 / 919       744 / 1066           699 / 764           919 / 1017           691 / 710         
MON                         822 / 623       749 / 700            706 / 549           929 / 670            700 / 519         
CMFB tail                   174 / 624       71 / 700             111 / 550           238 / 670            120 / 520         
CMFB pair                   498 / 679       336 / 728            495 / 599           534 / 732            488 / 572         
CMFB load                   912 / 992       1051 / 1119          734 / 844           1033 / 1089          714 / 813         
AuxN follower (R2)          648 / 758       750 / 792            531 / 670           728 / 818            484 / 643         
AuxN follower cascode (R2)  823 / 1038      666 / 1156           632 / 901           991 / 1130           619 / 870         
AuxN shunt                  744 / 624       557 / 700            606 / 550           880 / 669            615 / 519         
AuxN input                  646 / 758       750 / 792            528 / 670           727 / 818            482 / 643         
AuxN output cascode (R8)    365 / 640       72 / 707             291 / 580           463 / 676            316 / 548         
AuxN output sink (R8)       63 / 588        57 / 664             58 / 515            70 / 633             61 / 485          
AuxP follower (R2)          1014 / 1033     1178 / 1149          805 / 892           1153 / 1126          785 / 869         
AuxP follower cascode (R2)  549 / 673       280 / 743            476 / 610           643 / 713            472 / 580         
AuxP shunt                  428 / 994       146 / 1122           385 / 845           506 / 1091           378 / 814         
AuxP input                  1012 / 1033     1174 / 1149          805 / 892           1152 / 1126          785 / 869         
AuxP output cascode (R8)    583 / 1075      401 / 1184           412 / 941           735 / 1167           404 / 920         
AuxP output source (R8)     69 / 1031       67 / 1148            64 / 891            84 / 1124            61 / 867          
==========================  ==============  ===================  ==================  ===================  ==================

===============  ====  =======  ======  =======  ======
node (mV)        tt    ss_cold  ss_hot  ff_cold  ff_hot
===============  ====  =======  ======  =======  ======
o1p              872   544      850     952      893   
xp               1563  1369     1383    1737     1387  
yp               248   244      243     255      250   
gcn_p            630   283      609     700      659   
gcp_p            961   1008     919     997      909   
vref_hi          1558  1363     1378    1732     1382  
vref_lo          251   246      246     257      253   
vpre             873   552      849     953      892   
m_p              655   388      598     751      596   
tail             272   145      241     316      257   
auxn_p           812   606      697     934      713   
auxn_shunt_gate  638   684      599     669      584   
auxp_p           1292  1407     1138    1405     1139  
auxp_shunt_gate  812   493      796     877      813   
===============  ====  =======  ======  =======  ======

Devices that are off in normal operation and touch a high-impedance node are drawn at l = 0.5
or more, because a short device leaks across the node at ff and 125 C and the gain boost
multiplies the loss. Their drain currents at the operating point, in nA:

=============================  ========  ========  ========  ========  ========
off device (nA)                tt        ss_cold   ss_hot    ff_cold   ff_hot  
=============================  ========  ========  ========  ========  ========
o1 power-down pull-up          1.24e-09  1.17e-14  1.31e-05  3.18e-14  2.39e-05
MON gate power-down pull-down  7.67e-05  9.63e-08  0.00908   3.67e-07  0.0199  
Rlarge preset short            3.19e-19  5.09e-26  1.94e-12  4.09e-25  6.34e-12
o1 preset switch, nfet         2.53e-18  1.51e-17  6.84e-13  6.01e-26  5.18e-13
o1 preset switch, pfet         6.44e-25  1.85e-27  2.54e-15  3.57e-28  2.63e-14
M-node preset short            5.18e-25  1.25e-25  5.08e-20  7.32e-32  4.46e-19
input preset short, nfet       3.15e-29  5.47e-35  1.66e-23  7.45e-37  3.86e-22
input preset short, pfet       1.5e-35   1.33e-39  2.36e-27  5.21e-39  5.83e-26
sense input chopper switch     7.58e-24  4.6e-28   3.12e-15  7.68e-32  3.73e-15
=============================  ========  ========  ========  ========  ========

The operating point starts from the nodesets of ``benches/nodesets.inc``. The table below compares
every node of the driver with the same node after 10 us of transient at rest (the rest bench of
``design/design.toml``), and says whether ngspice fell back to its transient operating point.

=======  =====  =====================  ===============  ==================
corner   nodes  worst node             difference (mV)  transient fallback
=======  =====  =====================  ===============  ==================
tt       228    xamp.xauxp.p           0.054            no                
ss_cold  228    xamp.xsense.crossed_s  68.336           no                
ss_hot   228    xamp.xsense.held_s2    1.279            no                
ff_cold  228    xamp.xauxp.p           0.075            no                
ff_hot   228    xamp.xsense.crossed_s  1.271            no                
=======  =====  =====================  ===============  ==================
