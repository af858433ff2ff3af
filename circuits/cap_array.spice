* MDAC capacitor array and switches

.subckt cap_array VDD VSS ENB INP INN REFP REFN VCM SUMP SUMN OUTP OUTN PHI1E PHI1EB PHI1D PHI1DB PHI1R PHI1RB PHI2 PHI2B SA SAB XA XAB SB SBB XB XBB PS PSB

* Unit 7.76 x 7.76 um, 125 fF. Top plate (c0) on the summing side.

* P side units
XCSP1 SUMP BSP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCSP2 SUMP BSP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCSP3 SUMP BSP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCSP4 SUMP BSP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCFP1 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCFP2 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCFP3 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCFP4 SUMP BFP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCAP1 TAP BAP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCAP2 TAP BAP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCBP1 TBP BBP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCBP2 TBP BBP sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1

* N side units
XCSN1 SUMN BSN sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCSN2 SUMN BSN sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCSN3 SUMN BSN sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCSN4 SUMN BSN sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCFN1 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCFN2 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCFN3 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCFN4 SUMN BFN sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCAN1 TAN BAN sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCAN2 TAN BAN sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCBN1 TBN BBN sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCBN2 TBN BBN sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1

* dummy ring around the 4 x 6 core, 6 x 8 in all
XCD1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCD2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCD3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCD4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCD5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCD6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCD7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCD8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCD9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCD10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCD11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCD12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCD13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCD14 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCD15 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCD16 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCD17 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCD18 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCD19 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCD20 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCD21 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCD22 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCD23 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1
XCD24 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=1

* sample tops and reset outputs
XNTOPP SUMP PHI1E VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
XPTOPP SUMP PHI1EB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
* 5/5: opens first. Equal widths, so the channel charges of the two halves nearly cancel when
* PHI1E opens them: what is left splits between VCM and the bottom-plate path by an amount that
* follows the input, and with 3/6 it raised the gain by up to 0.39% at ff_hot. 1 pF in 2.6 ns
* slow and cold.
XNTOPN SUMN PHI1E VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
XPTOPN SUMN PHI1EB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
* 5/5: matched to TOPP
XNRTAP TAP PHI1E VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XPRTAP TAP PHI1EB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* 2/4: 0.25 pF from the reference side
XNRTBP TBP PHI1E VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XPRTBP TBP PHI1EB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* 2/4: 0.25 pF from the reference side
XNRTAN TAN PHI1E VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XPRTAN TAN PHI1EB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* 2/4: 0.25 pF from the reference side
XNRTBN TBN PHI1E VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XPRTBN TBN PHI1EB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* 2/4: 0.25 pF from the reference side
XNSHORT OUTP PHI1E OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XPSHORT OUTP PHI1EB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
* 4/8: zeroes the residue between samples

* sample input on the bottom plates
XNINSP BSP PHI1D INP VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
XPINSP BSP PHI1DB INP VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1
* 6/12: 0.5 pF, 0.3 ns slow and cold
XNINFP BFP PHI1D INP VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
XPINFP BFP PHI1DB INP VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1
* 6/12: matched to INSP
XNINSN BSN PHI1D INN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
XPINSN BSN PHI1DB INN VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1
* 6/12: matched to INSP
XNINFN BFN PHI1D INN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
XPINFN BFN PHI1DB INN VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1
* 6/12: matched to INSP

* charge Cc from the references
XNRFAP BAP PHI1R REFP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XPRFAP BAP PHI1RB REFP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
* 4/8: 0.25 pF, PMOS carries at 1.3 V
XNRFBP BBP PHI1R REFP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XPRFBP BBP PHI1RB REFP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
* 4/8: matched to RFAP
* REFN sits at 0.5 V, where an NMOS alone conducts. In power-down these hold REFN, parked at
* VDD, against the Cc bottoms parked at VSS, so they are regular-threshold devices.
XNRFAN BAN PHI1R REFN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* 4/0.15: about 400 ohm at 0.5 V slow and cold, 0.1 ns with 0.25 pF
XNRFBN BBN PHI1R REFN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* 4/0.15: matched to RFAN

* flip Cf around the OTA
XNFBP BFP PHI2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XPFBP BFP PHI2B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
* 8/16: inside the loop, pole above 1 GHz
XNFBN BFN PHI2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XPFBN BFN PHI2B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
* 8/16: matched to FBP

* short the Cs and Cc bottoms
XNCSS BSP PHI2 BSN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
XPCSS BSP PHI2B BSN VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1
* 6/12: carries the Cs charge in series
XNCCA BAP PHI2 BAN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XPCCA BAP PHI2B BAN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
* 4/8: half a pair
XNCCB BBP PHI2 BBN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XPCCB BBP PHI2B BBN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
* 4/8: half b pair
XNCCX BAP PHI2 BBP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XPCCX BAP PHI2B BBP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
* 4/8: ties the two halves

* steer the Cc tops by code
XNSAP TAP SA SUMP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XPSAP TAP SAB SUMP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* 2/4: 0.25 pF, 1.5 ns slow and cold, small to spare the summing node
XNSAN TAN SA SUMN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XPSAN TAN SAB SUMN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* 2/4: matched to SAP
XNXAP TAP XA SUMN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XPXAP TAP XAB SUMN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* 2/4: matched to SAP
XNXAN TAN XA SUMP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XPXAN TAN XAB SUMP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* 2/4: matched to SAP
XNSBP TBP SB SUMP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XPSBP TBP SBB SUMP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* 2/4: matched to SAP
XNSBN TBN SB SUMN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XPSBN TBN SBB SUMN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* 2/4: matched to SAP
XNXBP TBP XB SUMN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XPXBP TBP XBB SUMN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* 2/4: matched to SAP
XNXBN TBN XB SUMP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XPXBN TBN XBB SUMP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* 2/4: matched to SAP

* equalise each pair of Cc tops
* PS closes only after every select has opened and while PHI2 still shorts the four Cc
* bottoms, so each pair carries the same charge into the next PHI1 whatever the code and
* the summing-node offset.
XNPSA TAP PS TAN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XPPSA TAP PSB TAN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
* 4/8: in series with a bottom short through two 0.25 pF halves, about 0.2 ns
XNPSB TBP PS TBN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XPPSB TBP PSB TBN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
* 2/4: matched to PSA

* park at VSS in power-down
* REFP and VCM park at VSS too, so none of the lvt switches holds a voltage.
XKSP SUMP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XKSN SUMN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
* 0.42/0.15: smallest, spares the summing nodes
XKTAP TAP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XKTAN TAN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XKTBP TBP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XKTBN TBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XKBAP BAP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XKBAN BAN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XKBBP BBP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XKBBN BBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1

.ends cap_array
