operating point of the lcosc schematic
* ----------------------------------------------------------------------------
* bias_op.sp  device operating points of the schematic core
* ----------------------------------------------------------------------------
* Probes devices by their schematic names, so tools/bias_op.tcl runs it on
* the schematic only.

.include fixture.sp
.param vdd=1.2

vboard  bvdd  0     {vdd}
xdut    tp    tn    ibias vdd vss lcosc
xfix    tp    tn    ibias vdd vss bvdd fixture

.control
op
let pair_n_ids  = @n.xdut.xmn1a.nsg13_lv_nmos[ids]
let pair_n_gm   = @n.xdut.xmn1a.nsg13_lv_nmos[gm]
let pair_n_gds  = @n.xdut.xmn1a.nsg13_lv_nmos[gds]
let pair_n_cgg  = @n.xdut.xmn1a.nsg13_lv_nmos[cgg]
let pair_n_vdss = @n.xdut.xmn1a.nsg13_lv_nmos[vdss]
let pair_p_ids  = @n.xdut.xmp1a.nsg13_lv_pmos[ids]
let pair_p_gm   = @n.xdut.xmp1a.nsg13_lv_pmos[gm]
let pair_p_gds  = @n.xdut.xmp1a.nsg13_lv_pmos[gds]
let pair_p_cgg  = @n.xdut.xmp1a.nsg13_lv_pmos[cgg]
let pair_p_vdss = @n.xdut.xmp1a.nsg13_lv_pmos[vdss]
let tail_ids    = @n.xdut.xmt1a.nsg13_lv_nmos[ids]
let tail_gm     = @n.xdut.xmt1a.nsg13_lv_nmos[gm]
let tail_vdss   = @n.xdut.xmt1a.nsg13_lv_nmos[vdss]
let v_pins      = v(tp)
let v_gate_n    = v(xdut.nga)
let v_tail      = v(xdut.sa)
let v_mirror    = v(xdut.vm)
let idd_ma      = -1000*i(vboard)

* bias: summed reference, slope branch, IBIAS node and overhead
let mirror_ids  = @n.xdut.xmr.nsg13_lv_nmos[ids]
let slope_ids   = @n.xdut.xmb2a.nsg13_lv_nmos[ids] + @n.xdut.xmb2b.nsg13_lv_nmos[ids]
let tail_ma     = 1000*(@n.xdut.xmt1a.nsg13_lv_nmos[ids] + @n.xdut.xmt1b.nsg13_lv_nmos[ids] + @n.xdut.xmt2a.nsg13_lv_nmos[ids] + @n.xdut.xmt2b.nsg13_lv_nmos[ids])
let v_ibias     = v(ibias)
let overhead_ua = 1000*(idd_ma - tail_ma)
print pair_n_ids pair_n_gm pair_n_gds pair_n_cgg pair_n_vdss
print pair_p_ids pair_p_gm pair_p_gds pair_p_cgg pair_p_vdss
print tail_ids tail_gm tail_vdss
print v_pins v_gate_n v_tail v_mirror idd_ma
print mirror_ids slope_ids tail_ma v_ibias overhead_ua
.endc

.end
