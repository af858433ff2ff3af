fermdac MDAC: residue settling
.include ../circuits/mdac.spice
.include next_stage.inc
.include mdac_fixture.inc

.param vdd=1.8
.param period=100n

VVDD vdd 0 {vdd}
VVDDB vddb 0 {vdd}

* PHI2 is as long as the period allows; a 250 ns period gives the settled values
VPHI1 phi1_src 0 PULSE(0 {vdd} 0.5n 1n 1n 46n {period})
VPHI2 phi2_src 0 PULSE(0 {vdd} 50.5n 1n 1n {period-54n} {period})

* warm-up, full-scale steps either way, then the m = 0 steps near the threshold
.param v0=-0.78 v1=0.78 v2=-0.78 v3=0.19 v4=-0.19
VINP inp_src 0 PWL(0 {0.9+v0/2}
+ {0*period+71n} {0.9+v0/2} {0*period+72n} {0.9+v1/2}
+ {1*period+71n} {0.9+v1/2} {1*period+72n} {0.9+v2/2}
+ {2*period+71n} {0.9+v2/2} {2*period+72n} {0.9+v3/2}
+ {3*period+71n} {0.9+v3/2} {3*period+72n} {0.9+v4/2})
VINN inn_src 0 PWL(0 {0.9-v0/2}
+ {0*period+71n} {0.9-v0/2} {0*period+72n} {0.9-v1/2}
+ {1*period+71n} {0.9-v1/2} {1*period+72n} {0.9-v2/2}
+ {2*period+71n} {0.9-v2/2} {2*period+72n} {0.9-v3/2}
+ {3*period+71n} {0.9-v3/2} {3*period+72n} {0.9-v4/2})

* The step may grow to 5 ns between clock edges, where the 1 ns print step held it.
.options reltol=1e-4 abstol=1e-12 vntol=1e-6 method=gear

.control
save outp outn phi2

* residues at the end of a 47 ns PHI2
tran 1n 0.5u 0 5n
let vout_d = v(outp) - v(outn)
let fast = vector(5)
let k = 1
while k < 5
  let t_residue = k*100n + 97.5n
  meas tran x_fast find vout_d at=$&t_residue
  let fast[k] = x_fast
  let k = k + 1
end

* write the fast run for the datasheet
set wr_singlescale
set wr_vecnames
wrdata settling_fast.txt vout_d v(phi2)

* settled residues after a 197 ns PHI2
alterparam period=250n
reset
tran 1n 1.25u 0 5n
let vout_d = v(outp) - v(outn)
let slow = vector(5)
let k = 1
while k < 5
  let t_residue = k*250n + 247.5n
  meas tran x_slow find vout_d at=$&t_residue
  let slow[k] = x_slow
  let k = k + 1
end

* write the settled run for the datasheet
wrdata settling_slow.txt vout_d

* time to 0.05% of full scale for the full-scale step
let final = slow[1]
let deviation = abs(vout_d - final)
meas tran x_settled when deviation=0.8m cross=last from=301n to=497n
let settle_time = (x_settled - 301n)*1e9

let errors = abs(tran1.fast - slow)/1.6*100
let error_fs = errors[1]
if errors[2] > error_fs
  let error_fs = errors[2]
end
let error_zero = errors[3]
if errors[4] > error_zero
  let error_zero = errors[4]
end
let error_all = error_fs
if error_zero > error_all
  let error_all = error_zero
end
echo "error_pct = $&error_all"
echo "error_fullscale_pct = $&error_fs"
echo "error_zero_code_pct = $&error_zero"
echo "settle_0p05_ns = $&settle_time"
echo "residue_fullscale_v = $&final"
.endc
.end
