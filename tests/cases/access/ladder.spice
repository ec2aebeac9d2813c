* ----------------------------------------------------------------------------
* ladder.spice  two-section core with hand-set wire resistance
* ----------------------------------------------------------------------------
.subckt lcosc TP TN IBIAS VDD VSS

* R_B, R_F, R_EE and bias
X0   TP__rb     gb__rb     VSS   rppd      l=0.55u  w=2u  postsim=1
X1   ga__rb     TN__rb     VSS   rppd      l=0.55u  w=2u  postsim=1
X2   ga__rf     pa__rf     VSS   rppd      l=0.5u   w=10u postsim=1
X3   gb__rf     pb__rf     VSS   rppd      l=0.5u   w=10u postsim=1
X4   sb__ree    sa__ree    VSS   rppd      l=1.24u  w=4u  postsim=1
X5   nga__bias  IBIAS      VSS   rppd      l=38.19u w=0.5u postsim=1
X6   IBIAS      ngb__bias  VSS   rppd      l=38.19u w=0.5u postsim=1

* C_1, C_F and C_C
X7   ga__c1     gb__c1     cap_cmim        l=10u    w=10u
X8   pa__cf     pb__cf     cap_cmim        l=13u    w=13u
X9   pa__cc     nga__cc    cap_cmim        l=22u    w=22u
X10  ngb__cc    pb__cc     cap_cmim        l=22u    w=22u

* PMOS pair
X11  TP__d1     pa__g1     VDD   VDD  sg13_lv_pmos  w=5u  l=0.13u
X12  VDD        pa__g2     TP__d1     VDD  sg13_lv_pmos  w=5u  l=0.13u
X13  TN__d1     pb__g1     VDD   VDD  sg13_lv_pmos  w=5u  l=0.13u
X14  VDD        pb__g2     TN__d1     VDD  sg13_lv_pmos  w=5u  l=0.13u

* NMOS pair
X15  TP__d2     nga__g1    sa__s1     VSS  sg13_lv_nmos  w=5u  l=0.13u
X16  sa__s1     nga__g2    TP__d2     VSS  sg13_lv_nmos  w=5u  l=0.13u
X17  TN__d2     ngb__g1    sb__s1     VSS  sg13_lv_nmos  w=5u  l=0.13u
X18  sb__s1     ngb__g2    TN__d2     VSS  sg13_lv_nmos  w=5u  l=0.13u

* tail and mirror
X19  sa__t1     vm         VSS        VSS  sg13_lv_nmos  w=2u  l=0.5u
X20  sb__t1     vm         VSS        VSS  sg13_lv_nmos  w=2u  l=0.5u
X21  vm         vm         VSS        VSS  sg13_lv_nmos  w=2u  l=0.5u

* tp and tn
Rw0   TP         TP__rb     2
Rw1   TP         TP__d1     1
Rw2   TP         TP__d2     1
Rw3   TN         TN__rb     3
Rw4   TN         TN__d1     1
Rw5   TN         TN__d2     1

* ga, chain from R_B past C_1 to R_F
Rw6   ga__rb     ga__c1     4
Rw7   ga__c1     ga__rf     1

* gb, parallel routes from C_1 to R_F
Rw8   gb__rb     gb__c1     2
Rw9   gb__c1     gb__n1     2
Rw10  gb__n1     gb__rf     2
Rw11  gb__c1     gb__rf     4

* pa, split from C_F to C_C and the gates
Rw12  pa__rf     pa__cf     2
Rw13  pa__cf     pa__n1     1
Rw14  pa__n1     pa__cc     3
Rw15  pa__n1     pa__g1     2
Rw16  pa__n1     pa__g2     2

* pb, chain from C_F to the gates
Rw17  pb__rf     pb__cf     3
Rw18  pb__cf     pb__cc     1
Rw19  pb__cf     pb__g1     2
Rw20  pb__g1     pb__g2     2

* nga and ngb
Rw21  nga__cc    nga__g1    1
Rw22  nga__cc    nga__g2    1
Rw23  ngb__cc    ngb__g1    2
Rw24  ngb__cc    ngb__g2    2

* sa and sb
Rw25  sa__ree    sa__s1     1
Rw26  sa__ree    sa__t1     1
Rw27  sb__ree    sb__s1     2
Rw28  sb__ree    sb__t1     1

* wire capacitance, 10 fF on each pin, 20 fF on ga, 24 fF on gb with the
* 4 fF between them, 40 fF on pa and 30 fF on pb
Cw0   TP__rb     VSS        10e-15
Cw1   TN__d1     VSS        10e-15
Cw2   ga__rb     VSS        16e-15
Cw3   ga__rf     gb__rf     4e-15
Cw4   gb__n1     VDD        20e-15
Cw5   pa__g1     VDD        40e-15
Cw6   pb__g2     VSS        30e-15
.ends lcosc
