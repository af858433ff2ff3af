OTA loop gain and phase margin in the amplification phase, on the MDAC core

.param vdd=1.8
.param level=0.9

* supplies, references and bias
Vdd vdd 0 {vdd}
Ven en_s 0 {vdd}
Ren en_s en 50
Vcm vcm_s 0 0.9
Rcm vcm_s vcm 50
Vrefp refp_s 0 1.3
Rrefp refp_s refp 50
Vrefn refn_s 0 0.5
Rrefn refn_s refn 50
Ib vdd ibias 10u
Rib vdd ibias 10meg

* phases held in amplification, code 0 (half a straight, half b crossed)
Vhi hi_s 0 {vdd}
Rhi hi_s hi 50
Vlo lo_s 0 0
Rlo lo_s lo 50

* core with the loop broken between its OTA outputs (xp, xn) and its output pins (yp, yn)
Xcore vdd 0 en ibias vcm vcm refp refn vcm yp yn xp xn sump sumn cmctrl
+ lo hi lo hi lo hi hi lo hi lo lo hi lo hi hi lo lo hi mdac_core

* next-stage load on the far side of the probe
XLDP yp 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=1
XLDN yn 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 m=1
* wire estimates from the core to the next stage
Cwyp yp 0 50f
Cwyn yn 0 50f

* DC paths for the floating nodes, open above 10 Hz
* The summing nodes follow (output - shift + VCM)/2, so each output settles at the level
* while the OTA inputs stay at VCM. A slow servo on CMCTRL stands in for the switched CMFB
* and puts the output common mode exactly on the level.
Vshp yp shp {level - 0.9}
Vshn yn shn {level - 0.9}
Rdcp shp sump 10G
Rdcn shn sumn 10G
Rrsp sump vcm 10G
Rrsn sumn vcm 10G
Bctl ctl_s 0 v = v(ibias) + 20 * ((v(yp) + v(yn))/2 - {level})
Rctl ctl_s cmctrl 10G

* Tian probe, differential or common mode by the signs of the sources
Vpp yp xp dc 0 ac 0
Vpn yn xn dc 0 ac 0
Ipp 0 xp dc 0 ac 0
Ipn 0 xn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xp xn yp yn sump sumn vpp#branch vpn#branch vdd#branch

* OTA gain at each output level
foreach lev 0.5 0.9 1.3
  alterparam level = $lev
  reset
  op
  let vop = v(xp)
  let von = v(xn)
  let vsum = v(sump)
  let supply = -i(vdd)
  echo "level $lev: outputs $&vop $&von, summing node $&vsum, supply $&supply"

* excite with a differential probe voltage
  alter @vpp[acmag] = 0.5
  alter @vpn[acmag] = 0.5
  alter @vpn[acphase] = 180
  ac dec 5 1k 10k
  let gain = db(mean(abs(v(xp) - v(xn)) / abs(v(sumn) - v(sump))))
  echo "level $lev: OTA gain $&gain dB"
  set gplot = $curplot
  setplot const
  let gain_$lev = {$gplot}.gain
  alter @vpp[acmag] = 0
  alter @vpn[acmag] = 0
end

* loop gains at mid level, Tian probe
alterparam level = 0.9
reset
foreach mode 1 2
  let sgn = 2 * $mode - 3
  let phase = 90 - 90 * sgn
  alter @vpp[acmag] = 0.5
  alter @vpn[acmag] = 0.5
  alter @vpn[acphase] = phase
  ac dec 50 10k 2g
  let tv = -(v(xp) + const.sgn * v(xn)) / (v(yp) + const.sgn * v(yn))
  let beta = abs((v(sump) + const.sgn * v(sumn)) / (v(yp) + const.sgn * v(yn)))
  set vplot = $curplot
  alter @vpp[acmag] = 0
  alter @vpn[acmag] = 0
  alter @ipp[acmag] = 0.5
  alter @ipn[acmag] = 0.5
  alter @ipn[acphase] = const.phase
  ac dec 50 10k 2g
  let iy = -(vpp#branch + const.sgn * vpn#branch)
  let ti = (1 - iy) / iy
  let tl = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  let mag = db(tl)
  let phs = 180 / pi * cph(tl)
  wrdata ota_loop_mode{$mode}.txt mag phs
  meas ac fc when mag = 0
  meas ac phc find phs when mag = 0
  let pm = 180 + phc
  let lg = mag[0]
  let fb = {$vplot}.beta[150]
  set lplot = $curplot
  setplot const
  let pm_$mode = {$lplot}.pm
  let fc_$mode = {$lplot}.fc
  let lg_$mode = {$lplot}.lg
  let fb_$mode = {$lplot}.fb
  alter @ipp[acmag] = 0
  alter @ipn[acmag] = 0
end

* report
setplot const
let fcd = fc_1 / 1e6
let fcc = fc_2 / 1e6
echo "phase_margin_deg = $&pm_1"
echo "cm_phase_margin_deg = $&pm_2"
echo "unity_gain_mhz = $&fcd"
echo "cm_unity_gain_mhz = $&fcc"
echo "loop_gain_db = $&lg_1"
echo "beta_code0 = $&fb_1"
echo "gain_db_0p5 = $&gain_0.5"
echo "gain_db_0p9 = $&gain_0.9"
echo "gain_db_1p3 = $&gain_1.3"
.endc
.end
