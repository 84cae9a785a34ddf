erdlo_bias DC: Ib, outputs against their replicas, headroom, shutdown, EN trip points
* Run from build/blocks/CORNER/, where kit.spice sets the corner, temperature and vdd (make blocks).
* A plain .op with no .ic or nodeset, because the operating point must land in the on state unaided.
.include kit.spice
.include ../../../cells/erdlo_bias.spice

* SOURCES
VBAT vbat 0 {vdd}
VEN en_s 0 {vdd}
REN en_s en 1k
VREF vref_s 0 1.2
RREF vref_s vref 10k
* FB at VREF through the divider's 100 kOhm
VFB fb_s 0 1.2
RFB fb_s fb 100k

* BLOCK
XB vbat 0 en fb vref vbn vbp vcp vcn vqfg ena enb qrst vrs enea erdlo_bias

* REPLICAS
* ideal currents into diode replicas, nominal first, then the measured Ib
IRN vbat rn 1u
XRN rn rn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
IRP rp 0 1u
XRP rp rp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
IRCN vbat rcn 1u
XRCN rcn rcn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
IRCP rcp 0 1u
XRCP rcp rcp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
IRQ vbat rq 0.1u
XRQ rq rq 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58

.control
set num_threads=1
save all @m.xb.xmpb.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xb.xmna.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xb.xmsl8.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xb.xmqd.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xb.xmn3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xb.xmp4.msky130_fd_pr__pfet_g5v0d10v5[id]
* first pass, nominal replicas
op
let ib = abs(@m.xb.xmpb.msky130_fd_pr__pfet_g5v0d10v5[id])
let ib_a = abs(@m.xb.xmna.msky130_fd_pr__nfet_g5v0d10v5[id])
let i_vcn = abs(@m.xb.xmn3.msky130_fd_pr__nfet_g5v0d10v5[id])
let i_vcp = abs(@m.xb.xmp4.msky130_fd_pr__pfet_g5v0d10v5[id])
let i_vqfg = abs(@m.xb.xmqd.msky130_fd_pr__nfet_g5v0d10v5[id])
let i_startup = abs(@m.xb.xmsl8.msky130_fd_pr__pfet_g5v0d10v5[id])
* the replicas' own 4.1 uA taken off
let i_total = -i(vbat) - 4.1e-6
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vcn_v = v(vcn)
let vcp_v = v(vcp)
let vqfg_v = v(vqfg)
let ena_v = v(ena)
let enb_v = v(enb)
let qrst_v = v(qrst)
* headroom of each current source
let hr_mnb = v(xb.nb1) - v(xb.nr)
let hr_mncb = v(vbp) - v(xb.nb1)
let hr_mpb = v(vbat) - v(xb.pb1)
let hr_mpcb = v(xb.pb1) - v(vbp)
let hr_mna = v(xb.na1)
let hr_mnca = v(vbn) - v(xb.na1)
let hr_mpa = v(vbat) - v(xb.pa1)
let hr_mpca = v(xb.pa1) - v(vbn)
let hr_mp3 = v(vbat) - v(vcn)
let hr_mn4 = v(xb.n41)
let hr_mnc4 = v(vcp) - v(xb.n41)
let hr_tail = v(xb.ct)
let vx = v(xb.x)
let ib_r = v(xb.nr)
* second pass, replicas at the measured Ib
let ib10 = ib/10
alter irn dc = $&ib
alter irp dc = $&ib
alter ircn dc = $&ib
alter ircp dc = $&ib
alter irq dc = $&ib10
op
let vbn_rep = v(rn)
let vbp_rep = v(rp)
let vcn_rep = v(rcn)
let vcp_rep = v(rcp)
let vqfg_rep = v(rq)
let dvbn_mv = 1000*(op1.vbn_v - vbn_rep)
let dvbp_mv = 1000*(op1.vbp_v - vbp_rep)
let dvcn_mv = 1000*(op1.vcn_v - vcn_rep)
let dvcp_mv = 1000*(op1.vcp_v - vcp_rep)
let dvqfg_mv = 1000*(op1.vqfg_v - vqfg_rep)
* third pass, shutdown
alter ven dc = 0
alter irn dc = 0
alter irp dc = 0
alter ircn dc = 0
alter ircp dc = 0
alter irq dc = 0
op
let i_shutdown = -i(vbat)
let vbn_off = v(vbn)
let vbp_off = v(vbat) - v(vbp)
let vcn_off = v(vcn)
let vcp_off = v(vbat) - v(vcp)
let vqfg_off = v(vqfg)
let qrst_off = v(qrst)
let ena_off = v(ena)
let enb_off = v(enb)
echo "corner results (erdlo_bias, bias_tb)"
print op1.ib op1.ib_a op1.ib_r op1.i_vcn op1.i_vcp op1.i_vqfg op1.i_startup op1.i_total
print op1.vbn_v op2.vbn_rep op2.dvbn_mv op1.vbp_v op2.vbp_rep op2.dvbp_mv
print op1.vcn_v op2.vcn_rep op2.dvcn_mv op1.vcp_v op2.vcp_rep op2.dvcp_mv op1.vqfg_v op2.vqfg_rep op2.dvqfg_mv
print op1.ena_v op1.enb_v op1.qrst_v op1.vx
print op1.hr_mnb op1.hr_mncb op1.hr_mpb op1.hr_mpcb op1.hr_mna op1.hr_mnca op1.hr_mpa op1.hr_mpca op1.hr_mp3 op1.hr_mn4 op1.hr_mnc4 op1.hr_tail
print op3.i_shutdown op3.vbn_off op3.vbp_off op3.vcn_off op3.vcp_off op3.vqfg_off op3.qrst_off op3.ena_off op3.enb_off
.endc
.end
