fermdac MDAC: decisions at the comparator trip points
.include ../circuits/mdac.spice
.include next_stage.inc
.include mdac_fixture.inc

.param vdd=1.8
.param vin=0.2

VVDD vdd 0 {vdd}
VVDDB vddb 0 {vdd}

* one conversion from the operating point: decision at 13 ns, residue at 63 ns
* The operating point is the settled sampling state, so PHI1 falls 12.5 ns in rather than 47.5 ns;
* at tt both gave the same trip points and residue error, and the shorter run takes about 10% less time.
VPHI1 phi1_src 0 PULSE({vdd} 0 12.5n 1n 1n 1u 2u)
VPHI2 phi2_src 0 PULSE(0 {vdd} 15.5n 1n 1n 46n 2u)
VINP inp_src 0 {0.9+vin/2}
VINN inn_src 0 {0.9-vin/2}

.options reltol=1e-4 abstol=1e-12 vntol=1e-6 method=gear

.control
save inp inn outp outn d1 d0 refp refn xdut.dh xdut.dl

* Bisect the trip point of each comparator in 14 steps over a 100 mV window, which leaves it
* known to 6 uV, finer than the nearest case at 10 uV. The window is the 50 mV either side that
* the trip_points row allows, and a trip point outside it is reported as a 100% residue error.
* Loop state lives in the const plot, and each result crosses over as a shell variable,
* because every reset and tran makes a new current plot. Each step stops once the
* comparators have fired and reads their outputs, which D1 D0 take over at the fall of PHI2.
setplot const
let trip = vector(2)
let centre = vector(2)
let centre[0] = 0.2
let centre[1] = -0.2
let lost = 0
let side = 0
while side < 2
  let low = centre[side] - 0.05
  let high = centre[side] + 0.05
  let step = 0
  while step < 14
    let middle = (low + high)/2
    alterparam vin = $&middle
    reset
    tran 0.5n 18n
    meas tran x_high find v(xdut.dh) at=17.5n
    meas tran x_low find v(xdut.dl) at=17.5n
    set high_now = "$&x_high"
    set low_now = "$&x_low"
    setplot const
    let high_level = $high_now
    let low_level = $low_now
    if side = 0
      let above = high_level gt 0.9
    else
      let above = low_level gt 0.9
    end
    if above > 0
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let trip[side] = (low + high)/2
  if abs(trip[side] - centre[side]) > 0.0499
    let lost = lost + 1
  end
  let side = side + 1
end

* residue error at 0.01, 0.1, 1 and 5 mV either side of each trip point
let offsets = vector(8)
let offsets[0] = -5m
let offsets[1] = -1m
let offsets[2] = -0.1m
let offsets[3] = -0.01m
let offsets[4] = 0.01m
let offsets[5] = 0.1m
let offsets[6] = 1m
let offsets[7] = 5m
let worst = 0
let side = 0
while side < 2
  let index = 0
  while index < 8
    let level = trip[side] + offsets[index]
    alterparam vin = $&level
    reset
    tran 0.5n 77n
    let vin_d = v(inp) - v(inn)
    let vout_d = v(outp) - v(outn)
    let vref_d = v(refp) - v(refn)
    meas tran x_d1 find v(d1) at=75n
    meas tran x_d0 find v(d0) at=75n
    meas tran x_vin find vin_d at=12n
    meas tran x_vref find vref_d at=12n
    meas tran x_res find vout_d at=62.5n
    let m = (x_d1 gt 0.9) - (x_d1 lt 0.9)*(x_d0 lt 0.9)
    let error = abs(x_res - 2*x_vin + m*x_vref)/1.6*100
    set error_now = "$&error"
    setplot const
    let error_level = $error_now
    if error_level > worst
      let worst = error_level
    end
    let index = index + 1
  end
  let side = side + 1
end
* A trip point at the edge of the window was never found, so the cases around it test nothing
if lost > 0
  let worst = 100
end
let trip_high = trip[0]*1e3
let trip_low = trip[1]*1e3
let trip_error = abs(trip_high - 200)
if abs(trip_low + 200) > trip_error
  let trip_error = abs(trip_low + 200)
end
echo "residue_error_pct = $&worst"
echo "trip_high_mv = $&trip_high"
echo "trip_low_mv = $&trip_low"
echo "trip_error_mv = $&trip_error"
.endc
.end
