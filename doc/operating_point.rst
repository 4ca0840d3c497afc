Operating point
===============

Made by ``make op-table``, which runs ``signoff sim design/design.toml op --corner CORNER --schematic``
on the schematic at each corner. Margin is abs(VDS) - VDSsat of one device of each kind, in mV,
with VT beside it.

==========================  ==============  ===================  ==================  ===================  ==================
device                      tt margin / VT  ss_cold margin / VT  ss_hot margin / VT  ff_cold margin / VT  ff_hot margin / VT
==========================  ==============  ===================  ==================  ===================  ==================
input tail (R6)             199 / 624       92 / 700             142 / 550           260 / 670            151 / 520         
input pair                  336 / 684       208 / 732            293 / 606           399 / 737            273 / 580         
input load                  998 / 1030      1120 / 1146          844 / 890           1102 / 1123          828 / 866         
MN                          95 / 1031       143 / 1146           64 / 890            121 / 1123           42 / 866          
MCN                         621 / 979       772 / 1124           443 / 834           730 / 1071           399 / 779         
MCP                         552 / 694       247 / 770            510 / 620           641 / 741            541 / 591         
MP                          173 / 587       189 / 662            145 / 513           195 / 633            146 / 485         
MP diode                    540 / 587       606 / 662            479 / 513           583 / 633            457 / 485         
MN copy                     1044 / 1030     853 / 1146           871 / 890           1216 / 1123          868 / 866         
CM current                  1099 / 991      892 / 1119           939 / 843           1264 / 1088          948 / 811         
MOP                         809 / 919       741 / 1066           696 / 764           916 / 1017           688 / 710         
MON                         824 / 623       752 / 700            709 / 549           931 / 670            703 / 519         
CMFB tail                   175 / 624       72 / 700             112 / 550           239 / 670            121 / 520         
CMFB pair                   493 / 679       331 / 728            489 / 599           529 / 732            482 / 573         
CMFB load                   915 / 992       1054 / 1119          738 / 844           1036 / 1089          718 / 813         
AuxN follower (R2)          648 / 758       750 / 792            531 / 670           728 / 818            484 / 643         
AuxN follower cascode (R2)  823 / 1038      666 / 1156           632 / 901           991 / 1130           619 / 870         
AuxN shunt                  744 / 624       557 / 700            606 / 550           880 / 669            615 / 519         
AuxN input                  646 / 758       750 / 792            528 / 670           727 / 818            482 / 643         
AuxN output cascode (R8)    369 / 640       75 / 707             295 / 580           467 / 676            320 / 548         
AuxN output sink (R8)       63 / 588        57 / 664             58 / 515            70 / 633             61 / 485          
AuxP follower (R2)          1014 / 1033     1178 / 1149          805 / 892           1153 / 1126          785 / 869         
AuxP follower cascode (R2)  549 / 673       280 / 743            476 / 610           643 / 713            472 / 580         
AuxP shunt                  428 / 994       146 / 1122           385 / 845           506 / 1091           378 / 814         
AuxP input                  1012 / 1033     1174 / 1149          805 / 892           1152 / 1126          785 / 869         
AuxP output cascode (R8)    586 / 1075      404 / 1184           415 / 941           738 / 1167           407 / 920         
AuxP output source (R8)     69 / 1031       67 / 1148            64 / 891            84 / 1124            61 / 867          
trim DAC cascode (T7)       653 / 1068      870 / 1166           410 / 951           803 / 1149           388 / 923         
trim DAC t9 source          303 / 998       196 / 1110           387 / 863           257 / 1087           403 / 841         
==========================  ==============  ===================  ==================  ===================  ==================

===============  ====  =======  ======  =======  ======
node (mV)        tt    ss_cold  ss_hot  ff_cold  ff_hot
===============  ====  =======  ======  =======  ======
o1p              872   543      849     951      893   
xp               1563  1369     1383    1737     1387  
yp               248   244      243     255      250   
gcn_p            634   287      613     704      662   
gcp_p            958   1005     916     994      906   
vref_hi          1558  1363     1378    1732     1382  
vref_lo          251   246      246     257      253   
vpre             873   552      849     953      892   
m_p              660   392      603     756      602   
tail             273   146      242     317      258   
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
o1 preset switch, nfet         2.81e-18  1.53e-17  5.44e-13  6.62e-26  3.95e-13
o1 preset switch, pfet         7.13e-25  1.87e-27  2.01e-15  3.92e-28  2e-14   
M-node preset short            2.97e-25  7.52e-27  1.62e-19  2.57e-33  4.79e-19
input preset short, nfet       1.15e-21  8.72e-27  1.03e-14  5.32e-29  2.08e-14
input preset short, pfet       5.96e-28  2.37e-31  1.59e-18  3.83e-31  3.44e-18
sense input chopper switch     7.3e-24   4.46e-28  3.05e-15  7.53e-32  3.62e-15
=============================  ========  ========  ========  ========  ========

The operating point starts from the nodesets of ``benches/nodesets.inc``. The table below compares
every node of the driver with the same node after 10 us of transient at rest (the rest bench of
``design/design.toml``), and says whether ngspice fell back to its transient operating point.

=======  =====  ===================  ===============  ==================
corner   nodes  worst node           difference (mV)  transient fallback
=======  =====  ===================  ===============  ==================
tt       312    xamp.xauxp.p         0.054            no                
ss_cold  312    xamp.xsense.held_s2  34.528           no                
ss_hot   312    xamp.xsense.held_s2  1.071            no                
ff_cold  312    xamp.xsense.sa_tail  0.000            no                
ff_hot   312    xamp.xsense.held_s2  1.207            no                
=======  =====  ===================  ===============  ==================
