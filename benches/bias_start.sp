* bias_start: start-up from a rising supply and tracking of IBIAS

* ----------------------------------------------------------------------
* Cell and supplies
* ----------------------------------------------------------------------

xbias IBIAS VBN VCN VBP VCP VTAIL VREFB VCMI VDD VSS bias
vdd   VDD 0 dc {vdd} pwl(0 0 20u {vdd})
vss   VSS 0 0
iin   VDD IIN dc 1u pwl(0 0 20u 1u)
vin   IIN IBIAS 0

* ----------------------------------------------------------------------
* Test copies of the OTA's NMOS and PMOS cascoded sources, into VDD / 2
* ----------------------------------------------------------------------
* The NMOS copy is the VBN replica widened by its pull-down units, the
* PMOS copy the VBP replica, so each carries IBIAS by design.

xtn_cas  TN   VCN  TNS  VSS sg13_lv_nmos w={W_DNC * (NG_DN + NG_DNK) / NG_DN} l={L_DNC} ng={NG_DN + NG_DNK}
xtn_src  TNS  VBN  VSS  VSS sg13_lv_nmos w={W_DN + W_DNK} l={L_DN} ng={NG_DN + NG_DNK}
vtn      VMID TN   0
xtp_src  TPS  VBP  VDD  VDD sg13_lv_pmos w={W_DP}  l={L_DP}  ng={NG_DP}
xtp_cas  TP   VCP  TPS  VDD sg13_lv_pmos w={W_DPC} l={L_DPC} ng={NG_DPC}
vtp      TP   VMID 0
emid     VMID 0 VDD 0 0.5

* ----------------------------------------------------------------------
* The OTA's folding source under its cascode, at the OTA's sizes
* ----------------------------------------------------------------------
* The folding node takes the input pair's share of the tail, 6 uA for
* 1 uA of IBIAS, so the source sits where it sits in the OTA at
* midscale.

xtf_src  TF   VBN  VSS  VSS sg13_lv_nmos w={NSRC_W} l={NSRC_L} ng={NSRC_NG}
xtf_cas  TFO  VCN  TF   VSS sg13_lv_nmos w={NCAS_W} l={NCAS_L} ng={NCAS_NG}
vtf      VMID TFO  0
ftf      VDD  TF   vin  6

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* ----------------------------------------------------------------------
* Sweep of IBIAS, the operating point at 1 uA among its steps
* ----------------------------------------------------------------------

save v(VBN) v(VCN) v(VBP) v(VCP) v(VTAIL) v(VREFB) v(VCMI) i(vtn) i(vtp) i(vdd) v(TF) @n.xtf_src.nsg13_lv_nmos[vdss] @n.xtf_src.nsg13_lv_nmos[ids]
dc iin 0.25u 4u 0.25u
wrdata dc.dat v(VBN) v(VCN) v(VBP) v(VCP) v(VTAIL) v(VREFB) v(VCMI) i(vtn) i(vtp) i(vdd) v(TF) @n.xtf_src.nsg13_lv_nmos[vdss] @n.xtf_src.nsg13_lv_nmos[ids]

* ----------------------------------------------------------------------
* Start-up, every node from 0 V
* ----------------------------------------------------------------------

save all
tran 50n 200u
wrdata tran.dat v(VBN) v(VCN) v(VBP) v(VCP) v(VTAIL) v(VREFB) v(VCMI)
.endc
.end
