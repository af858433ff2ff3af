* next-stage load
* Half-size next stage: 0.5 pF a side sampled in PHI2 and cleared in PHI1. Its input switch
* opens on a late copy of PHI2, three buffers behind, as a bottom-plate sampled stage does.
.subckt next_stage VDDB VSS OUT PHI2 PHI1 VREST
Xdelay1 PHI2 VSS VSS VDDB VDDB PHI2_1 sky130_fd_sc_hd__buf_1
Xdelay2 PHI2_1 VSS VSS VDDB VDDB PHI2_2 sky130_fd_sc_hd__buf_1
Xdelay3 PHI2_2 VSS VSS VDDB VDDB PHI2D sky130_fd_sc_hd__buf_1
Xinv2 PHI2D VSS VSS VDDB VDDB PHI2B sky130_fd_sc_hd__inv_2
Xinv1 PHI1 VSS VSS VDDB VDDB PHI1B sky130_fd_sc_hd__inv_2
XMNs OUT PHI2D TOP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPs OUT PHI2B TOP VDDB sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNr TOP PHI1 VREST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPr TOP PHI1B VREST VDDB sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcap1 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xcap2 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends next_stage
