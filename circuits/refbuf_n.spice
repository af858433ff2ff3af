* REFN flipped voltage follower

* Loop body with the feedback gate brought out as two ports (SHIFT drives, GATE
* receives) so that a testbench can break the loop. refbuf_n ties them together.
.subckt refbuf_n_loop VDD VSS EN IBIAS REFN_SET REFN SHIFT GATE

* enable inverter
XIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

* bias input and nmos mirror units, 2/2: 10 uA at Vgs 0.85 V, Vdsat 0.25 V
XBIN IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XBREF PBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XSHI SHIFT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* pmos mirror units, 16/2 lvt: Vsg 0.7 V, Vdsat 0.22 V at 10 uA
XBPD PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1

* level shift, 0.43 V from 10 uA through 40 kohm
* Bypass the shift resistor with 1 pF so that the loop sees no extra pole at GATE.
XRLS DRAIN TOP VSS sky130_fd_pr__res_high_po w=0.69 l=84
XCLS DRAIN TOP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
XSWL TOP EN SHIFT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* feedback device, 6/0.5 lvt: 39 uA at Vgs 0.66 V, gm 0.46 mS
XFEED REFN GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1

* follower, two 10/0.5 lvt units on the substrate: 30 uA at Vgs 0.63 V with 0.5 V back bias
XFOLA DRAIN VG REFN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XFOLB DRAIN VG REFN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1

* drain source, three units: 30 uA
XSRA DRAIN PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
XSRB DRAIN PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
XSRC DRAIN PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1

* drain load, 17 kohm from a diode pair: about 27 kohm and 8.5 uA, loop gain near 11
XRLD LOAD DRAIN VSS sky130_fd_pr__res_high_po w=0.69 l=35
XLDA LOAD LOAD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XLDB LOAD LOAD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1

* replica, one follower unit at half the follower current
XREP VG VG REFN_SET VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1

* replica source, one unit for the drain source less the level-shift current
XRSR VG PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1

* Copy half the drain load into the replica. The copy sits above two load
* resistors in series, so its drain follows LOAD and the copy tracks at every corner.
XLDC LCOPY TRACK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XRCB LCOPY RCOPY VSS sky130_fd_pr__res_high_po w=0.69 l=35
XRCA RCOPY VG VSS sky130_fd_pr__res_high_po w=0.69 l=35

* Filter the copy gate so that the copy, which feeds back to VG, only tracks slow
* corner shifts and the drain load keeps its full effect inside the loop band.
XRTR LOAD TRACK VSS sky130_fd_pr__res_high_po w=0.35 l=100
XCTR TRACK VDD sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 m=1

* decoupling, four 5 pF plates
XCD1 REFN VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 m=1
XCD2 REFN VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 m=1
XCD3 REFN VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 m=1
XCD4 REFN VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 m=1

* power-down parking
XPK1 GATE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XPK2 DRAIN EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XPK3 REFN EN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XPK4 VG ENB REFN_SET VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XPK5 IBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XPK6 PBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
.ends refbuf_n_loop

.subckt refbuf_n VDD VSS EN IBIAS REFN_SET REFN
XLOOP VDD VSS EN IBIAS REFN_SET REFN GATE GATE refbuf_n_loop
.ends refbuf_n
