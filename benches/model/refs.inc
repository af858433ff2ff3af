* Model bench: follower figures on the reference loop bench's network
* Follows the body of the ref_loop bench, whose control block runs first and prints the
* operating margins, the loop phase margins, the output resistance and the droop.

* load ramps in the direction of each droop, 0 to 10 mA in 200 ns
* Once a ramp passes what the follower can give, its reference falls away, and the current that
* the follower gives as the droop reaches 150 mV is its largest in the range that it serves.
ISTEPP REFP 0 PWL(0 0 760n 0 960n 10m 960.5n 0)
ISTEPN 0 REFN PWL(0 0 1000n 0 1200n 10m 1200.5n 0)

* capacitance probes, one plate of each size that the netlist uses, written in by the bench
CAPACITANCE_PROBES

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=6

* output impedance of each follower from 1 kHz to 1 GHz
* At 1 GHz the decoupling alone sets the impedance, which gives its capacitance.
alter Iroutp ac = 1
ac dec 10 1k 1g
let refp_z = mag(v(REFP))
wrdata impedance_refp.txt refp_z
meas ac refp_z_peak max refp_z
meas ac refp_z_1g find refp_z at=1e9
let refp_c_hf = 1 / (2 * pi * 1e9 * refp_z_1g)
echo "refp_z_peak_ohm = $&refp_z_peak"
echo "refp_c_hf = $&refp_c_hf"
alter Iroutp ac = 0
alter Iroutn ac = 1
ac dec 10 1k 1g
let refn_z = mag(v(REFN))
wrdata impedance_refn.txt refn_z
meas ac refn_z_peak max refn_z
meas ac refn_z_1g find refn_z at=1e9
let refn_c_hf = 1 / (2 * pi * 1e9 * refn_z_1g)
echo "refn_z_peak_ohm = $&refn_z_peak"
echo "refn_c_hf = $&refn_c_hf"
alter Iroutn ac = 0

* capacitance of each probed plate at 1 MHz, read by the bench
CAPACITANCE_READS

* output noise of each follower, integrated from 1 kHz to 10 GHz
* The set sources are given an AC magnitude, which noise needs of its input source. The save
* lists of the earlier runs are cleared, because noise keeps only what they name.
delete all
alter @Vrefp_set[acmag] = 1
noise v(REFP) Vrefp_set dec 10 1k 10g
let refp_noise = onoise_total^2
echo "refp_noise_v2 = $&refp_noise"
alter @Vrefp_set[acmag] = 0
alter @Vrefn_set[acmag] = 1
noise v(REFN) Vrefn_set dec 10 1k 10g
let refn_noise = onoise_total^2
echo "refn_noise_v2 = $&refn_noise"
alter @Vrefn_set[acmag] = 0

* largest current that each follower gives in the direction of its droop
* REFP droops down, so its feedback device sources current into REFP while its follower device
* takes some out; REFN droops up, and the roles turn round.
save REFP REFN @m.xrefp.xfeed.msky130_fd_pr__pfet_01v8_lvt[id] @m.xrefp.xfol.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xrefn.xfeed.msky130_fd_pr__nfet_01v8_lvt[id] @m.xrefn.xfol.msky130_fd_pr__nfet_01v8_lvt[id]
tran 0.1n 1210n 700n 0.2n
let refp_out = abs(@m.xrefp.xfeed.msky130_fd_pr__pfet_01v8_lvt[id]) - abs(@m.xrefp.xfol.msky130_fd_pr__pfet_01v8_lvt[id])
let refn_in = abs(@m.xrefn.xfeed.msky130_fd_pr__nfet_01v8_lvt[id]) - abs(@m.xrefn.xfol.msky130_fd_pr__nfet_01v8_lvt[id])
meas tran refp_rest find v(REFP) at=759n
meas tran refn_rest find v(REFN) at=999n
let refp_edge = refp_rest - 0.15
let refn_edge = refn_rest + 0.15
meas tran refp_edge_time when v(REFP) = refp_edge fall=1 from=760n to=960n
meas tran refn_edge_time when v(REFN) = refn_edge rise=1 from=1000n to=1200n
meas tran refp_slew find refp_out at=refp_edge_time
meas tran refn_slew find refn_in at=refn_edge_time
echo "refp_slew_a = $&refp_slew"
echo "refn_slew_a = $&refn_slew"
.endc
