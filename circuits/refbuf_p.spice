* REFP flipped voltage follower

* Loop body with the feedback gate brought out as two ports (SHIFT drives, GATE
* receives) so that a testbench can break the loop. refbuf_p ties them together.
.subckt refbuf_p_loop VDD VSS EN IBIAS REFP_SET REFP SHIFT GATE

* enable inverter
XIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

* bias input and nmos mirror units, 4/2: 10 uA at Vgs 0.76 V, Vdsat 0.19 V
XBIN IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XBREF PBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* pmos mirror for the level shift, 16/2 lvt: Vsg 0.7 V, Vdsat 0.22 V at 10 uA
XBPD PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
XSHIA SHIFT PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
XSHIB SHIFT PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1

* level shift, 0.33 V from 20 uA through 16 kohm
* Bypass the shift resistor with 1 pF so that the loop sees no extra pole at GATE.
XSWL SHIFT ENB TOP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XRLS TOP DRAIN VSS sky130_fd_pr__res_high_po w=0.69 l=32
XCLS TOP DRAIN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1

* feedback device, 32/0.5 lvt: 120 uA at Vsg 0.67 V, gm 0.86 mS
XFEED REFP GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=1

* follower, two 30/1 lvt units in their own well: 108 uA at Vsg 0.72 V, gm 0.83 mS
XFOLA DRAIN VG REFP REFP sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=1
XFOLB DRAIN VG REFP REFP sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=1

* drain sink, ten units: 100 uA
XSK1 DRAIN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XSK2 DRAIN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XSK3 DRAIN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XSK4 DRAIN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XSK5 DRAIN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XSK6 DRAIN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XSK7 DRAIN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XSK8 DRAIN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XSK9 DRAIN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XSK10 DRAIN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* drain load, 8.5 kohm into a diode pair: about 12 kohm and 17 uA, loop gain near 7
XRLD DRAIN LOAD VSS sky130_fd_pr__res_high_po w=0.69 l=17
XLDA LOAD LOAD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XLDB LOAD LOAD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1

* replica, one follower unit at half the follower current
XREP VG VG REFP_SET REFP_SET sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=1

* replica sink, four units: the drain sink less the level-shift current, halved
XRSK1 VG IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XRSK2 VG IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XRSK3 VG IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XRSK4 VG IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* Copy half the drain load into the replica. The copy sits under two load
* resistors in series, so its drain follows LOAD and the copy tracks at every corner.
XRCA VG RCOPY VSS sky130_fd_pr__res_high_po w=0.69 l=17
XRCB RCOPY LCOPY VSS sky130_fd_pr__res_high_po w=0.69 l=17
XLDC LCOPY TRACK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1

* Filter the copy gate so that the copy, which feeds back to VG, only tracks slow
* corner shifts and the drain load keeps its full effect inside the loop band.
XRTR LOAD TRACK VSS sky130_fd_pr__res_high_po w=0.35 l=100
XCTR TRACK VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 m=1

* decoupling, four 5 pF plates
XCD1 REFP VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 m=1
XCD2 REFP VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 m=1
XCD3 REFP VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 m=1
XCD4 REFP VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 m=1

* power-down parking
XPK1 GATE EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XPK2 DRAIN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XPK3 REFP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XPK4 VG EN REFP_SET VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XPK5 IBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XPK6 PBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
.ends refbuf_p_loop

.subckt refbuf_p VDD VSS EN IBIAS REFP_SET REFP
XLOOP VDD VSS EN IBIAS REFP_SET REFP GATE GATE refbuf_p_loop
.ends refbuf_p
