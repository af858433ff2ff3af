* Threshold ladder

.subckt threshold_ladder VDD VSS EN THH THL

* invert the enable
XMIN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 $ 0.42/0.15: drives one header gate
XMIP enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=1 $ 0.84/0.15: balanced with XMIN

* Switch both ends with about the same on resistance. A switch at one end only lifts the tap
* common mode by about 0.5 mV, and the comparator threshold moves nearly one to one with the
* difference between tap and input common mode.
XMEP top enb VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1 $ 12/0.15: about 150 ohm on, close to XMEN
XMEN foot EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ 4/0.15: about 130 ohm on, 0.1% of the ladder

* divide by nine, taps at 5/9 and 4/9 of the supply
XR1 top n1 VSS sky130_fd_pr__res_high_po w=1.41 l=85 $ 1.41/85: 20k each, 10 uA for the ladder at 1.8 V, wide for matching
XR2 n1 n2 VSS sky130_fd_pr__res_high_po w=1.41 l=85
XR3 n2 n3 VSS sky130_fd_pr__res_high_po w=1.41 l=85
XR4 n3 THH VSS sky130_fd_pr__res_high_po w=1.41 l=85
XR5 THH THL VSS sky130_fd_pr__res_high_po w=1.41 l=85
XR6 THL n6 VSS sky130_fd_pr__res_high_po w=1.41 l=85
XR7 n6 n7 VSS sky130_fd_pr__res_high_po w=1.41 l=85
XR8 n7 n8 VSS sky130_fd_pr__res_high_po w=1.41 l=85
XR9 n8 foot VSS sky130_fd_pr__res_high_po w=1.41 l=85

* decouple the taps
* Each tap takes a few fC of common-mode kick from the input devices at every clock edge, and
* the threshold follows the tap common mode. Larger capacitors cut the kick but slow the
* common-mode start-up from the floating off state (160 ns here, 320 ns with 4 pF), so 2 pF
* is kept to have the taps within 2 mV when HOLD is released.
XCH THH VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 32x32: 2 pF, sub-mV kick at the decision
XCL THL VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 32x32: matched to XCH

.ends threshold_ladder
