fermdac MDAC: static gain and reference draw
.include ../circuits/mdac.spice
.include next_stage.inc
.include mdac_fixture.inc

.param vdd=1.8
.param period=250n

VVDD vdd 0 {vdd}
VVDDB vddb 0 {vdd}

* long PHI2: 47 ns sampling, 197 ns amplification, some 40 time constants of the loop
VPHI1 phi1_src 0 PULSE(0 {vdd} 0.5n 1n 1n 46n {period})
VPHI2 phi2_src 0 PULSE(0 {vdd} 50.5n 1n 1n {period-54n} {period})

* one level a conversion, changed 20 ns into PHI2: three warm-up conversions, then two in each
* code region, each at least 0.15 V from a nominal threshold, so that supply tracking and
* comparator offset with mismatch leave its code alone
.param w0=0.25 w1=-0.15 w2=-0.25
.param v1=0.4 v2=0.75 v3=-0.05 v4=0.05 v5=-0.75 v6=-0.4
VINP inp_src 0 PWL(0 {0.9+w0/2}
+ {0*period+71n} {0.9+w0/2} {0*period+72n} {0.9+w1/2}
+ {1*period+71n} {0.9+w1/2} {1*period+72n} {0.9+w2/2}
+ {2*period+71n} {0.9+w2/2} {2*period+72n} {0.9+v1/2}
+ {3*period+71n} {0.9+v1/2} {3*period+72n} {0.9+v2/2}
+ {4*period+71n} {0.9+v2/2} {4*period+72n} {0.9+v3/2}
+ {5*period+71n} {0.9+v3/2} {5*period+72n} {0.9+v4/2}
+ {6*period+71n} {0.9+v4/2} {6*period+72n} {0.9+v5/2}
+ {7*period+71n} {0.9+v5/2} {7*period+72n} {0.9+v6/2})
VINN inn_src 0 PWL(0 {0.9-w0/2}
+ {0*period+71n} {0.9-w0/2} {0*period+72n} {0.9-w1/2}
+ {1*period+71n} {0.9-w1/2} {1*period+72n} {0.9-w2/2}
+ {2*period+71n} {0.9-w2/2} {2*period+72n} {0.9-v1/2}
+ {3*period+71n} {0.9-v1/2} {3*period+72n} {0.9-v2/2}
+ {4*period+71n} {0.9-v2/2} {4*period+72n} {0.9-v3/2}
+ {5*period+71n} {0.9-v3/2} {5*period+72n} {0.9-v4/2}
+ {6*period+71n} {0.9-v4/2} {6*period+72n} {0.9-v5/2}
+ {7*period+71n} {0.9-v5/2} {7*period+72n} {0.9-v6/2})

* charge meters on the reference pins
* Each integrates its ammeter's current on 1 pF with the simulator's own integration method,
* so the reading keeps the charge that the circuit moved. A trapezoidal integral of the
* sampled current, as meas integ takes it, misses up to 2 fC of the 0.21 pC draw on the
* fast edge at the start of PHI1.
FQP 0 qmeter_p VAMP_P 1
CQP qmeter_p 0 1p
RQP qmeter_p 0 100G
FQN 0 qmeter_n VAMP_N 1
CQN qmeter_n 0 1p
RQN qmeter_n 0 100G

* KLU, and a step that may grow to 5 ns between clock edges where the 1 ns print step held it,
* take about a quarter off the run. Compared at tt, the gain error moved by 0.0001% and the draw
* spread by 0.01%.
.options reltol=1e-4 abstol=1e-12 vntol=1e-6 method=gear klu

.control
save inp inn outp outn d1 d0 qmeter_p qmeter_n
tran 1n 2.27u 0 5n
let vin_d = v(inp) - v(inn)
let vout_d = v(outp) - v(outn)
let vin = vector(7)
let res = vector(7)
let code = vector(7)
let qp_sample = vector(7)
let qn_sample = vector(7)
let qp_amplify = vector(7)
let qn_amplify = vector(7)

* sample each conversion
let k = 1
while k < 7
  let t_sample = (k+2)*250n + 47n
  let t_residue = (k+2)*250n + 247.5n
  let t_code = (k+2)*250n + 260n
  let t_start = (k+2)*250n - 2n
  let t_mid = (k+2)*250n + 49.5n
  meas tran x_vin find vin_d at=$&t_sample
  meas tran x_res find vout_d at=$&t_residue
  meas tran x_d1 find v(d1) at=$&t_code
  meas tran x_d0 find v(d0) at=$&t_code
  meas tran x_qp0 find v(qmeter_p) at=$&t_start
  meas tran x_qp1 find v(qmeter_p) at=$&t_mid
  meas tran x_qp2 find v(qmeter_p) at=$&t_residue
  meas tran x_qn0 find v(qmeter_n) at=$&t_start
  meas tran x_qn1 find v(qmeter_n) at=$&t_mid
  meas tran x_qn2 find v(qmeter_n) at=$&t_residue
  let vin[k] = x_vin
  let res[k] = x_res
  let code[k] = (x_d1 gt 0.9) - (x_d1 lt 0.9)*(x_d0 lt 0.9)
  let qp_sample[k] = (x_qp1 - x_qp0)*1e-12
  let qn_sample[k] = (x_qn1 - x_qn0)*1e-12
  let qp_amplify[k] = (x_qp2 - x_qp1)*1e-12
  let qn_amplify[k] = (x_qn2 - x_qn1)*1e-12
  let k = k + 1
end

* gain in each code region, from two inputs
let gain_plus = (res[2]-res[1])/(vin[2]-vin[1])
let gain_zero = (res[4]-res[3])/(vin[4]-vin[3])
let gain_minus = (res[6]-res[5])/(vin[6]-vin[5])
let e_plus = abs(gain_plus/2-1)*100
let e_zero = abs(gain_zero/2-1)*100
let e_minus = abs(gain_minus/2-1)*100
let gain_error = e_plus
if e_zero > gain_error
  let gain_error = e_zero
end
if e_minus > gain_error
  let gain_error = e_minus
end

* codes against the expected +1 +1 0 0 -1 -1
let code_errors = abs(code[1]-1) + abs(code[2]-1) + abs(code[3]) + abs(code[4]) + abs(code[5]+1) + abs(code[6]+1)

* draw spread across codes, in percent of the mean sampling draw
let mean_p = mean(qp_sample[1,6])
let mean_n = mean(qn_sample[1,6])
let spread_ps = (vecmax(qp_sample[1,6]) - vecmin(qp_sample[1,6]))/abs(mean_p)*100
let spread_ns = (vecmax(qn_sample[1,6]) - vecmin(qn_sample[1,6]))/abs(mean_n)*100
let spread_pa = (vecmax(qp_amplify[1,6]) - vecmin(qp_amplify[1,6]))/abs(mean_p)*100
let spread_na = (vecmax(qn_amplify[1,6]) - vecmin(qn_amplify[1,6]))/abs(mean_n)*100
let draw_spread = spread_ps
if spread_ns > draw_spread
  let draw_spread = spread_ns
end
if spread_pa > draw_spread
  let draw_spread = spread_pa
end
if spread_na > draw_spread
  let draw_spread = spread_na
end
let draw_p_pc = abs(mean_p)*1e12
let draw_n_pc = abs(mean_n)*1e12

echo "gain_error_pct = $&gain_error"
echo "gain_plus = $&gain_plus"
echo "gain_zero = $&gain_zero"
echo "gain_minus = $&gain_minus"
echo "code_errors = $&code_errors"
echo "draw_spread_pct = $&draw_spread"
echo "draw_refp_pc = $&draw_p_pc"
echo "draw_refn_pc = $&draw_n_pc"
.endc
.end
