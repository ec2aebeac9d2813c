* ----------------------------------------------------------------------------
* core.spice  extracted core with hand-set wire resistance
* ----------------------------------------------------------------------------
.subckt lcosc TP TN IBIAS VDD VSS

* R_B, R_EE, bias and damping
X0   TP__rb     gb__rb     VSS   rppd      l=0.55u  w=2u  postsim=1
X1   ga__rb     TN__rb     VSS   rppd      l=0.55u  w=2u  postsim=1
X2   sb__ree    sa__ree    VSS   rppd      l=1.24u  w=4u  postsim=1
X3   nga__bias  IBIAS      VSS   rppd      l=38.19u w=0.5u postsim=1
X4   IBIAS      ngb__bias  VSS   rppd      l=38.19u w=0.5u postsim=1
X5   dm         VSS        VSS   rppd      l=0.98u  w=10u postsim=1

* C_1, C_C and decoupling
X6   gb__c1     ga__c1     cap_cmim        l=13u    w=13u
X7   nga__cc    ga__cc     cap_cmim        l=22u    w=22u
X8   gb__cc     ngb__cc    cap_cmim        l=22u    w=22u
X9   VDD        dm         cap_cmim        l=25u    w=25u

* PMOS pair
X10  TP__d1     ga__g1     VDD__s1    VDD  sg13_lv_pmos  w=5u  l=0.13u
X11  VDD__s2    ga__g2     TP__d1     VDD  sg13_lv_pmos  w=5u  l=0.13u
X12  TN__d1     gb__g1     VDD__s3    VDD  sg13_lv_pmos  w=5u  l=0.13u
X13  VDD__s4    gb__g2
+    TN__d1     VDD  sg13_lv_pmos  w=5u  l=0.13u

* NMOS pair
X14  TP__d2     nga__g1    sa__s1     VSS  sg13_lv_nmos  w=5u  l=0.13u
X15  sa__s2     nga__g2    TP__d2     VSS  sg13_lv_nmos  w=5u  l=0.13u
X16  TN         ngb__g1    sb__s      VSS  sg13_lv_nmos  w=5u  l=0.13u
X17  sb__s      ngb__g2    TN         VSS  sg13_lv_nmos  w=5u  l=0.13u

* tail, mirror and dummies
X18  sa__t1     vm         VSS__t1    VSS  sg13_lv_nmos  w=2u  l=0.5u
X19  VSS__t2    vm         sa__t2     VSS  sg13_lv_nmos  w=2u  l=0.5u
X20  sb__t1     vm         VSS__t3    VSS  sg13_lv_nmos  w=2u  l=0.5u
X21  sb__t2     vm         VSS__t4    VSS  sg13_lv_nmos  w=2u  l=0.5u
X22  vm         vm         VSS        VSS  sg13_lv_nmos  w=2u  l=0.5u
X23  VDD        VDD        VDD        VDD  sg13_lv_pmos  w=5u  l=0.13u
X24  VSS        VSS        VSS        VSS  sg13_lv_nmos  w=2u  l=0.5u

* tp, series to R_B, shared then split to the drains
Rw0   TP         TP__n1     1
Rw1   TP__n1     TP__rb     2
Rw2   TP         TP__n2     2
Rw3   TP__n2     TP__d1     4
Rw4   TP__n2     TP__d2     6

* tn, parallel to R_B, NMOS drains on the pin
Rw5   TN         TN__rb     6
Rw6   TN         TN__n1     1
Rw7   TN__n1     TN__rb     2
Rw8   TN         TN__d1     5

* ga
Rw9   ga__rb     ga__c1     3
Rw10  ga__rb     ga__n1     1
Rw11  ga__n1     ga__cc     5
Rw12  ga__n1     ga__g1     4
Rw13  ga__n1     ga__g2     4

* gb, parallel to C_1, mesh to the gates
Rw14  gb__rb     gb__c1     10
Rw15  gb__rb     gb__c1     15
Rw16  gb__rb     gb__cc     2
Rw17  gb__rb     gb__m1     1
Rw18  gb__rb     gb__m2     2
Rw19  gb__m1     gb__m2     3
Rw20  gb__m1     gb__g1     4
Rw21  gb__m2     gb__g2     5
Rw22  gb__g1     gb__g2     6

* nga
Rw23  nga__cc    nga__g1    2
Rw24  nga__cc    nga__g2    2

* ngb
Rw25  ngb__cc    ngb__n1    1
Rw26  ngb__n1    ngb__g1    1
Rw27  ngb__n1    ngb__g2    1

* sa
Rw28  sa__ree    sa__s1     1
Rw29  sa__ree    sa__s2     1
Rw30  sa__ree    sa__n1     2
Rw31  sa__n1     sa__t1     2
Rw32  sa__n1     sa__t2     2

* sb, chain to the tail drains
Rw33  sb__ree    sb__s      3
Rw34  sb__ree    sb__t1     1
Rw35  sb__t1     sb__t2     1

* vdd
Rw36  VDD        VDD__s1    1
Rw37  VDD        VDD__s2    1
Rw38  VDD        VDD__n1    2
Rw39  VDD__n1    VDD__s3    2
Rw40  VDD__n1    VDD__s4    2

* vss, chain on side B
Rw41  VSS        VSS__t1    4
Rw42  VSS        VSS__t2    4
Rw43  VSS        VSS__t3    2
Rw44  VSS__t3    VSS__t4    2

* wire capacitance, 10 fF on each pin, 6 fF on ga and 7 fF on gb, and a
* floating node
Cw0   TP__n1     VSS        10e-15
Cw1   ga__n1     gb__m1     2e-15
Cw2   TN__d1     VSS        10e-15
Cw3   ga__g1     VDD        4e-15
Cw4   gb__g2     VSS        5e-15
Rfloat0 net_1    0          1e15
.ends lcosc
