* bias_branches: the bias cell's PMOS drain currents and the pull-down on SU against its pull-up

* supplies
Vdd VDD 0 {vdd}
Vss VSS 0 0

* outputs loaded as in bias_op
Vib IB IBD 0
XMBC IBD IBD IBL VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 nf=1 m=2 mult=2
XMB IBL IBL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 nf=1 m=2 mult=2
Vib2 IB2 IB2HOLD 0
Vib2hold IB2HOLD VSS 0.9

xdut VREF IB IB2 VDD VSS bias

* MSN's saturation current
* One finger of MSN with its gate on NG and its drain at 1 V. Its current times MSN's
* finger count is what MSN could sink, against the standing current of MSP and MSP2.
Emsng MSNG VSS xdut.NG VSS 1
Vmsnd MSND VSS 1
XMSNR MSND MSNG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 nf=1 m=1 mult=1

.control
op
let ibias_a = i(vib)
let ib2_a = i(vib2)
let idd_a = -i(vdd)
let su_v = v(xdut.SU)
let ng_v = v(xdut.NG)
let vr_v = v(xdut.VR)
let mp1_a = @m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]
let mp2_a = @m.xdut.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]
let mpb_a = @m.xdut.xmpb.msky130_fd_pr__pfet_g5v0d10v5[id]
let mpa_a = @m.xdut.xmpa.msky130_fd_pr__pfet_g5v0d10v5[id]
let mpd_a = @m.xdut.xmpd.msky130_fd_pr__pfet_g5v0d10v5[id]
let mpo_a = @m.xdut.xmpo.msky130_fd_pr__pfet_g5v0d10v5[id]
let mpt_a = @m.xdut.xmpt.msky130_fd_pr__pfet_g5v0d10v5[id]
let mpr_a = @m.xdut.xmpr.msky130_fd_pr__pfet_g5v0d10v5[id]
let mprd_a = @m.xdut.xmprd.msky130_fd_pr__pfet_g5v0d10v5[id]
let msp_a = @m.xdut.xmsp.msky130_fd_pr__pfet_g5v0d10v5[id]
let msn_finger_a = -i(vmsnd)
print ibias_a ib2_a idd_a su_v ng_v vr_v
print mp1_a mp2_a mpb_a mpa_a mpd_a mpo_a mpt_a mpr_a mprd_a msp_a msn_finger_a
.endc

.end
