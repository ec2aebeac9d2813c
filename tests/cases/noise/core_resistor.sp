* ----------------------------------------------------------------------------
* core_resistor.sp  noiseless negative conductance and one resistor
* ----------------------------------------------------------------------------
* A stand-in core for the noise bench tests: a controlled source of -gn
* across the pins, which has no noise, and one resistor rn across them,
* both set by the test with .param lines. The pins sit at 0.6 V through
* resistors of 1 Gohm, whose noise lies far below rn's.

.subckt lcosc TP TN IBIAS VDD VSS
gneg    TP    TN    TP  TN  {-gn}
Rn      TP    TN    {rn}
Rdcp    TP    MID   1g
Rdcn    TN    MID   1g
vmid    MID   VSS   0.6
Rbias   IBIAS VSS   40k
.ends lcosc
