* Model bench: OTA figures on the loop bench's network
* Follows the body of the ota_loop bench, whose control block runs first and prints the gain at
* three output levels, the loop gain, the crossover and the phase margin.

* charge kick into the summing nodes for the slew run
* The kick capacitors stay at 1 aF until the slew run, so that the AC runs see the plain network.
* Each kick asks for twice the swing, so that the output slews through the whole window.
VKICKP kickp 0 PWL(0 0.9 10n 0.9 10.2n 1.9 110n 1.9 110.2n -0.1)
VKICKN kickn 0 PWL(0 0.9 10n 0.9 10.2n -0.1 110n -0.1 110.2n 1.9)
CKICKP kickp sump 1e-18
CKICKN kickn sumn 1e-18

.control
set num_threads=1

* input offset with the outputs at 0.9 V
alterparam level = 0.9
reset
op
let offset = v(sump) - v(sumn)
echo "offset_v = $&offset"

* feedback factor and output load at 10 MHz, differential
* The feedback factor is the loop gain over the OTA gain of this run, and the load is what each
* output drives: next stage, wiring, CMFB and the feedback network, without the OTA's own drains.
alter @vpp[acmag] = 0.5
alter @vpn[acmag] = 0.5
alter @vpn[acphase] = 180
ac lin 1 10meg 10meg
let loop = mag((v(xp) - v(xn)) / (v(yp) - v(yn)))
let ota = mag((v(xp) - v(xn)) / (v(sump) - v(sumn)))
let feedback = loop / ota
let yload = -(vpp#branch - vpn#branch) / (v(yp) - v(yn))
let cload = imag(yload) / (2 * pi * 10e6)
echo "beta = $&feedback"
echo "c_load = $&cload"
alter @vpp[acmag] = 0
alter @vpn[acmag] = 0

* output noise of the amplification network, integrated above 10 kHz
* The 10 Gohm DC paths of the bench sit below 10 Hz and add nothing above 10 kHz.
noise v(xp, xn) vpp dec 20 10k 10g
let ota_noise = onoise_total^2
echo "noise_v2 = $&ota_noise"

* differential slew rate, with the kick driving the output past its swing
alter ckickp = 0.5p
alter ckickn = 0.5p
tran 0.05n 200n 0 0.1n
let vout = v(xp) - v(xn)
meas tran fall_start when vout = -0.2 cross=1 from=10n to=100n
meas tran fall_end when vout = -0.8 cross=1 from=10n to=100n
meas tran rise_start when vout = -0.6 cross=1 from=110n to=200n
meas tran rise_end when vout = 0.6 cross=1 from=110n to=200n
let slew_fall = 0.6 / (fall_end - fall_start)
let slew_rise = 1.2 / (rise_end - rise_start)
echo "slew_fall_v_per_s = $&slew_fall"
echo "slew_rise_v_per_s = $&slew_rise"
.endc
