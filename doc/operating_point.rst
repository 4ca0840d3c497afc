Operating point
===============

Made by ``make op-table``, which runs ``signoff sim signoff/driver.toml op --corner CORNER``
on the schematic at each corner. Margin is abs(VDS) - VDSsat of one device of each kind, in mV,
with VT beside it.

==========================  ==============  ===================  ==================  ===================
device                      tt margin / VT  ss_cold margin / VT  ss_hot margin / VT  ff_cold margin / VT
==========================  ==============  ===================  ==================  ===================
input tail (R6)             176 / 624       73 / 700             113 / 550           241 / 670          
input pair                  487 / 679       322 / 728            483 / 600           524 / 733          
input load                  918 / 992       1060 / 1119          741 / 844           1038 / 1089        
MN                          150 / 994       184 / 1121           131 / 846           169 / 1092         
MCN                         621 / 979       768 / 1124           443 / 834           730 / 1071         
MCP                         552 / 694       251 / 770            509 / 620           642 / 741          
MP                          176 / 624       192 / 700            146 / 550           199 / 670          
MP diode                    574 / 624       640 / 700            516 / 549           617 / 670          
MN copy                     1066 / 991      861 / 1119           900 / 843           1232 / 1088        
CM current                  1067 / 991      860 / 1119           901 / 843           1234 / 1088        
MOP                         806 / 919       741 / 1066           693 / 764           913 / 1017         
MON                         828 / 623       756 / 700            711 / 549           935 / 670          
CMFB tail                   176 / 624       73 / 700             113 / 550           241 / 670          
CMFB pair                   483 / 679       324 / 728            480 / 600           518 / 733          
CMFB load                   922 / 992       1059 / 1119          744 / 844           1043 / 1089        
AuxN follower (R2)          648 / 758       750 / 792            531 / 670           729 / 818          
AuxN follower cascode (R2)  823 / 1038      666 / 1156           632 / 901           992 / 1130         
AuxN shunt                  744 / 624       557 / 700            606 / 550           879 / 669          
AuxN input                  646 / 758       750 / 792            528 / 670           728 / 818          
AuxN output cascode (R8)    369 / 640       76 / 707             294 / 580           468 / 676          
AuxN output sink (R8)       63 / 588        57 / 664             58 / 515            70 / 633           
AuxP follower (R2)          1014 / 1033     1178 / 1149          805 / 892           1153 / 1126        
AuxP follower cascode (R2)  549 / 673       280 / 743            476 / 610           643 / 713          
AuxP shunt                  429 / 994       146 / 1122           385 / 845           506 / 1091         
AuxP input                  1012 / 1033     1174 / 1149          805 / 892           1152 / 1126        
AuxP output cascode (R8)    586 / 1075      405 / 1184           415 / 941           739 / 1167         
AuxP output source (R8)     69 / 1031       67 / 1148            64 / 891            84 / 1124          
==========================  ==============  ===================  ==================  ===================

===============  ====  =======  ======  =======
node (mV)        tt    ss_cold  ss_hot  ff_cold
===============  ====  =======  ======  =======
o1p              871   547      849     952    
xp               1563  1369     1383    1737   
yp               248   244      243     255    
gcn_p            634   288      612     705    
gcp_p            958   1004     916     993    
vref_hi          1558  1363     1378    1732   
vref_lo          251   246      246     257    
vpre             876   552      851     956    
m_p              794   492      772     867    
tail             250   127      213     298    
auxn_p           812   606      697     934    
auxn_shunt_gate  638   684      599     669    
auxp_p           1292  1407     1138    1404   
auxp_shunt_gate  812   493      796     877    
===============  ====  =======  ======  =======
