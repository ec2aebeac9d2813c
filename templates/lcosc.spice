* ----------------------------------------------------------------------------
* lcosc.spice  negative-resistance core for an external LC tank
* ----------------------------------------------------------------------------
* Hand-written template. kiltank size fills each placeholder, a sizing key
* between at signs, from the specification.
* Each pair device is split in two units so that the schematic holds exactly
* the instances that the layout interdigitates (A B B A).
* A line that starts with *@N is kept, without the mark, only in a core of
* N gate-filter sections (key filter_sections), and dropped otherwise. In
* a core of two sections R_F leads each gate node GA, GB on to the PMOS
* gates PA, PB, where C_F and the NMOS coupling sit.

.subckt lcosc TP TN IBIAS VDD VSS

* pmos cross-coupled pair, gates on the last filter node
*@1 XMP1A TP  GA  VDD VDD sg13_lv_pmos w=@mp_w@u l=@mp_l@u ng=@mp_ng@
*@1 XMP1B TP  GA  VDD VDD sg13_lv_pmos w=@mp_w@u l=@mp_l@u ng=@mp_ng@
*@1 XMP2A TN  GB  VDD VDD sg13_lv_pmos w=@mp_w@u l=@mp_l@u ng=@mp_ng@
*@1 XMP2B TN  GB  VDD VDD sg13_lv_pmos w=@mp_w@u l=@mp_l@u ng=@mp_ng@
*@2 XMP1A TP  PA  VDD VDD sg13_lv_pmos w=@mp_w@u l=@mp_l@u ng=@mp_ng@
*@2 XMP1B TP  PA  VDD VDD sg13_lv_pmos w=@mp_w@u l=@mp_l@u ng=@mp_ng@
*@2 XMP2A TN  PB  VDD VDD sg13_lv_pmos w=@mp_w@u l=@mp_l@u ng=@mp_ng@
*@2 XMP2B TN  PB  VDD VDD sg13_lv_pmos w=@mp_w@u l=@mp_l@u ng=@mp_ng@

* nmos cross-coupled pair, gates AC-coupled
XMN1A TP  NGA SA  VSS sg13_lv_nmos w=@mn_w@u l=@mn_l@u ng=@mn_ng@
XMN1B TP  NGA SA  VSS sg13_lv_nmos w=@mn_w@u l=@mn_l@u ng=@mn_ng@
XMN2A TN  NGB SB  VSS sg13_lv_nmos w=@mn_w@u l=@mn_l@u ng=@mn_ng@
XMN2B TN  NGB SB  VSS sg13_lv_nmos w=@mn_w@u l=@mn_l@u ng=@mn_ng@

* degeneration across the split tail
XREE  SA  SB  VSS rppd w=@ree_w@u l=@ree_l@u b=0

* split tail and reference mirror
XMT1A SA  VM  VSS VSS sg13_lv_nmos w=@mt_w@u l=@mt_l@u ng=@mt_ng@
XMT1B SA  VM  VSS VSS sg13_lv_nmos w=@mt_w@u l=@mt_l@u ng=@mt_ng@
XMT2A SB  VM  VSS VSS sg13_lv_nmos w=@mt_w@u l=@mt_l@u ng=@mt_ng@
XMT2B SB  VM  VSS VSS sg13_lv_nmos w=@mt_w@u l=@mt_l@u ng=@mt_ng@
XMR   VM  VM  VSS VSS sg13_lv_nmos w=@mr_w@u l=@mr_l@u ng=@mr_ng@

* gate bias replica: IBIAS, where the slope current joins the reference,
* sits one tail headroom above the mirror gate
XRT   IBIAS VM VSS rppd w=@rt_w@u l=@rt_l@u b=0
XRG1  IBIAS NGA VSS rppd w=@rg_w@u l=@rg_l@u b=0
XRG2  IBIAS NGB VSS rppd w=@rg_w@u l=@rg_l@u b=0

* temperature slope: a beta multiplier in weak inversion, whose branch
* current n (kT/q) ln(K)/R_S rises as T/R, copied twice into IBIAS
XMB1  VN  VN  VSS VSS sg13_lv_nmos w=@mb_w@u l=@mb_l@u ng=@mb_ng@
XMB2A VP  VN  RS  VSS sg13_lv_nmos w=@mk_w@u l=@mb_l@u ng=@mk_ng@
XMB2B VP  VN  RS  VSS sg13_lv_nmos w=@mk_w@u l=@mb_l@u ng=@mk_ng@
XRS   RS  VSS VSS rppd w=@rs_w@u l=@rs_l@u b=0
XMB3  VN  VP  VDD VDD sg13_lv_pmos w=@mq_w@u l=@mq_l@u ng=@mq_ng@
XMB4  VP  VP  VDD VDD sg13_lv_pmos w=@mq_w@u l=@mq_l@u ng=@mq_ng@
XMB5A IBIAS VP VDD VDD sg13_lv_pmos w=@mq_w@u l=@mq_l@u ng=@mq_ng@
XMB5B IBIAS VP VDD VDD sg13_lv_pmos w=@mq_w@u l=@mq_l@u ng=@mq_ng@

* start-up: while VN is low, XMS1 lifts SX and XMS3 draws current from VP
* into VN; once the branch runs, XMS2 holds SX below VN and XMS3 is off
XMS1  SX  VSS VDD VDD sg13_lv_pmos w=@mu_w@u l=@mu_l@u ng=@mu_ng@
XMS2  SX  VN  VSS VSS sg13_lv_nmos w=@mv_w@u l=@mv_l@u ng=@mv_ng@
XMS3  VP  SX  VN  VSS sg13_lv_nmos w=@mx_w@u l=@mx_l@u ng=@mx_ng@

* bond-wire mode low-pass, first section
XRB1  TN  GA  VSS rppd w=@rb_w@u l=@rb_l@u b=0
XRB2  TP  GB  VSS rppd w=@rb_w@u l=@rb_l@u b=0
XC1   GA  GB  cap_cmim w=@c1_w@u l=@c1_l@u

*@2 * second section
*@2 XRF1  GA  PA  VSS rppd w=@rf_w@u l=@rf_l@u b=0
*@2 XRF2  GB  PB  VSS rppd w=@rf_w@u l=@rf_l@u b=0
*@2 XCF   PA  PB  cap_cmim w=@cf_w@u l=@cf_l@u
*@2 
* nmos gate coupling
*@1 XCC1  GA  NGA cap_cmim w=@cc_w@u l=@cc_l@u
*@1 XCC2  NGB GB  cap_cmim w=@cc_w@u l=@cc_l@u
*@2 XCC1  PA  NGA cap_cmim w=@cc_w@u l=@cc_l@u
*@2 XCC2  NGB PB  cap_cmim w=@cc_w@u l=@cc_l@u
*+2 * further C_C units, a line marked *+N kept where cc_units is N or more
*@1 *+2 XCC1B GA  NGA cap_cmim w=@cc_w@u l=@cc_l@u
*@1 *+2 XCC2B NGB GB  cap_cmim w=@cc_w@u l=@cc_l@u
*@2 *+2 XCC1B PA  NGA cap_cmim w=@cc_w@u l=@cc_l@u
*@2 *+2 XCC2B NGB PB  cap_cmim w=@cc_w@u l=@cc_l@u
*@1 *+3 XCC1C GA  NGA cap_cmim w=@cc_w@u l=@cc_l@u
*@1 *+3 XCC2C NGB GB  cap_cmim w=@cc_w@u l=@cc_l@u
*@2 *+3 XCC1C PA  NGA cap_cmim w=@cc_w@u l=@cc_l@u
*@2 *+3 XCC2C NGB PB  cap_cmim w=@cc_w@u l=@cc_l@u
*@1 *+4 XCC1D GA  NGA cap_cmim w=@cc_w@u l=@cc_l@u
*@1 *+4 XCC2D NGB GB  cap_cmim w=@cc_w@u l=@cc_l@u
*@2 *+4 XCC1D PA  NGA cap_cmim w=@cc_w@u l=@cc_l@u
*@2 *+4 XCC2D NGB PB  cap_cmim w=@cc_w@u l=@cc_l@u

* damped supply decoupling, eight units because one cap_cmim stops at 30 um
XCD1  VDD DM  cap_cmim w=@cd_w@u l=@cd_l@u
XCD2  VDD DM  cap_cmim w=@cd_w@u l=@cd_l@u
XCD3  VDD DM  cap_cmim w=@cd_w@u l=@cd_l@u
XCD4  VDD DM  cap_cmim w=@cd_w@u l=@cd_l@u
XCD5  VDD DM  cap_cmim w=@cd_w@u l=@cd_l@u
XCD6  VDD DM  cap_cmim w=@cd_w@u l=@cd_l@u
XCD7  VDD DM  cap_cmim w=@cd_w@u l=@cd_l@u
XCD8  VDD DM  cap_cmim w=@cd_w@u l=@cd_l@u
XRD   DM  VSS VSS rppd w=@rd_w@u l=@rd_l@u b=0

.ends lcosc
