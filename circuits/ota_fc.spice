* Folded-cascode OTA

.subckt ota_fc VDD VSS EN ENB IBIAS INP INN OUTP OUTN CMCTRL

* enable inverter
XMI1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* 1/0.15: logic
XMI2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
* 0.5/0.15: logic

* park bias lines
XMX1 IBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* 1/0.15: park only
XMX2 VNC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* 1/0.15: park only
XMX3 VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* 1/0.15: park only
XMX4 VPC EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* 1/0.15: park only

* bias
XMB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
* 16/2: unit diode at 10 uA, low density for tail headroom
XMB1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
* 16/2: 10 uA into the source diode
XMB2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
* 16/2: one fifteenth of a PMOS source, less the Vds loss
XMB3 VPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
* 16/2: 10 uA into the PMOS cascode diode
XMB4 VPC VPC VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=1
* 0.7/0.5: strong inversion, leaves 0.24 V on the PMOS sources
XMB5 VNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
* 16/2: 10 uA into the NMOS cascode diode
XMB6 VNC VNC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* 1/2: strong inversion, leaves 0.25 V on the NMOS sinks

* input pair and tail
XM1 FN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.6 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 m=1
* 20/0.6: gm 1.3 mS at 97 uA, short to keep Cgs off the summing node (beta 0.30)
XM2 FP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.6 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 m=1
* 20/0.6: matched to XM1
XMT TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=2 nf=32 ad=46.4 as=46.4 pd=329.28 ps=329.28 m=1
* 320/2: 20 units, 195 uA, Vdsat 0.08 V slow and cold

* PMOS sources
XMP1 FP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=248 l=2 nf=16 ad=35.96 as=35.96 pd=252.64 ps=252.64 m=1
* 248/2: 145 uA, Vdsat 0.15 V slow and cold
XMP2 FN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=248 l=2 nf=16 ad=35.96 as=35.96 pd=252.64 ps=252.64 m=1
* 248/2: matched to XMP1

* PMOS cascodes
XMPC1 OUTP VPC FP VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32 m=1
* 80/0.5: 46 uA, Vdsat 0.09 V, gm ro 150
XMPC2 OUTN VPC FN VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32 m=1
* 80/0.5: matched to XMPC1

* NMOS cascodes
XMNC1 OUTP VNC SP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 m=1
* 20/0.5: Vdsat 0.1 V at 46 uA
XMNC2 OUTN VNC SN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 m=1
* 20/0.5: matched to XMNC1

* NMOS sinks, fixed half and CMFB half
XMS1 SP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 m=1
* 40/2: 2.5 units, 24 uA
XMS2 SN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 m=1
* 40/2: matched to XMS1
XMS3 SP CMCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 m=1
* 40/2: 24 uA with CMCTRL near IBIAS
XMS4 SN CMCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 m=1
* 40/2: matched to XMS3

.ends ota_fc
