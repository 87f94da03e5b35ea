* bias_start: start-up from a rising supply and tracking of IBIAS

* ----------------------------------------------------------------------
* Cell and supplies
* ----------------------------------------------------------------------

xbias IBIAS VBN VCN VBP VCP VTAIL VREFB VCMI VDD VSS bias
vdd   VDD 0 dc {vdd} pwl(0 0 20u {vdd})
vss   VSS 0 0
iin   VDD IBIAS dc 1u pwl(0 0 20u 1u)

* ----------------------------------------------------------------------
* Test copies of the OTA's NMOS and PMOS cascoded sources, into VDD / 2
* ----------------------------------------------------------------------
* Each source is the VBN or VBP replica, so it carries the replica's
* current, IBIAS by design.

xtn_cas  TN   VCN  TNS  VSS sg13_lv_nmos w={W_NCP} l={L_NCP} ng={NG_NCP}
xtn_src  TNS  VBN  VSS  VSS sg13_lv_nmos w={W_DN}  l={L_DN}  ng={NG_DN}
vtn      VMID TN   0
xtp_src  TPS  VBP  VDD  VDD sg13_lv_pmos w={W_DP}  l={L_DP}  ng={NG_DP}
xtp_cas  TP   VCP  TPS  VDD sg13_lv_pmos w={W_PB}  l={L_PB}  ng={NG_PB}
vtp      TP   VMID 0
emid     VMID 0 VDD 0 0.5

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* ----------------------------------------------------------------------
* Sweep of IBIAS, the operating point at 1 uA among its steps
* ----------------------------------------------------------------------

dc iin 0.25u 4u 0.25u
wrdata dc.dat v(VBN) v(VCN) v(VBP) v(VCP) v(VTAIL) v(VREFB) v(VCMI) i(vtn) i(vtp) i(vdd)

* ----------------------------------------------------------------------
* Start-up, every node from 0 V
* ----------------------------------------------------------------------

tran 50n 200u
wrdata tran.dat v(VBN) v(VCN) v(VBP) v(VCP) v(VTAIL) v(VREFB) v(VCMI)
.endc
.end
