* ----------------------------------------------------------------------------
* lcosc.spice  negative-resistance core for an external LC tank
* ----------------------------------------------------------------------------
* Hand-written template. kiltank size fills each placeholder, a sizing key
* between at signs, from the specification.
* Each pair device is split in two units so that the schematic holds exactly
* the instances that the layout interdigitates (A B B A).

.subckt lcosc TP TN IBIAS VDD VSS

* pmos cross-coupled pair
XMP1A TP  GA  VDD VDD sg13_lv_pmos w=@mp_w@u l=@mp_l@u ng=@mp_ng@
XMP1B TP  GA  VDD VDD sg13_lv_pmos w=@mp_w@u l=@mp_l@u ng=@mp_ng@
XMP2A TN  GB  VDD VDD sg13_lv_pmos w=@mp_w@u l=@mp_l@u ng=@mp_ng@
XMP2B TN  GB  VDD VDD sg13_lv_pmos w=@mp_w@u l=@mp_l@u ng=@mp_ng@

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

* gate bias replica: IBIAS sits one tail headroom above the mirror gate
XRT   IBIAS VM VSS rppd w=@rt_w@u l=@rt_l@u b=0
XRG1  IBIAS NGA VSS rppd w=@rg_w@u l=@rg_l@u b=0
XRG2  IBIAS NGB VSS rppd w=@rg_w@u l=@rg_l@u b=0

* bond-wire mode low-pass
XRB1  TN  GA  VSS rppd w=@rb_w@u l=@rb_l@u b=0
XRB2  TP  GB  VSS rppd w=@rb_w@u l=@rb_l@u b=0
XC1   GA  GB  cap_cmim w=@c1_w@u l=@c1_l@u

* nmos gate coupling
XCC1  GA  NGA cap_cmim w=@cc_w@u l=@cc_l@u
XCC2  NGB GB  cap_cmim w=@cc_w@u l=@cc_l@u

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
