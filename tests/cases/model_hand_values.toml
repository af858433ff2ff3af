# Hand-worked figures of the stage model
# Each case names a parameter file in this folder and the values it changes, then the
# expected figures with their working. Charges are in C, voltages in V, times in s.

# Constant charging at typical parameters
# The Cc bottoms return to (REFP + REFN) / 2 = 0.9 V in amplification, so each sampling phase
# moves 0.5 pF by 0.4 V: REFP gives 0.2 pC and REFN takes 0.2 pC, in every code.
# REFP drops 0.2 pC / (20 pF + 0.5 pF) = 9.756 mV and REFN rises as much: 19.51 mV on REFP - REFN.
# tau = 260 ohm x 20.5 pF + 1 / (2 pi 31.83 MHz) = 5.33 ns + 5.00 ns = 10.33 ns,
# so SR_min = 9.756 mV / 10.33 ns = 0.9444 V/us.
# The follower slews at 2 mA / 20.5 pF = 97.6 V/us, above SR_min, so recovery is exponential.
[[droop]]
parameters = "model_typical.toml"
compensated = true
code = 0
phase = "sample"
q_refp = 0.2e-12
q_refn = -0.2e-12
step_refp = -9.756e-3
step_refn = 9.756e-3
peak_droop = 19.51e-3
tau_refp = 10.33e-9
min_slew_rate_refp = 0.9444e6

# Constant charging with unequal decoupling, REFP 2 pF and REFN 4.5 pF
# REFP drops 0.2 pC / 2.5 pF = 80 mV, REFN rises 0.2 pC / 5 pF = 40 mV: 120 mV on REFP - REFN.
# tau of REFP = 260 ohm x 2.5 pF + 5.00 ns = 5.65 ns, SR_min = 80 mV / 5.65 ns = 14.16 V/us.
[[droop]]
parameters = "model_typical.toml"
compensated = true
code = 1
phase = "sample"
refp = { c_dec = 2e-12 }
refn = { c_dec = 4.5e-12 }
q_refp = 0.2e-12
q_refn = -0.2e-12
step_refp = -80e-3
step_refn = 40e-3
peak_droop = 120e-3
tau_refp = 5.65e-9
min_slew_rate_refp = 14.16e6

# Constant charging draws nothing in amplification
[[droop]]
parameters = "model_typical.toml"
compensated = true
code = -1
phase = "amplify"
q_refp = 0.0
q_refn = 0.0
step_refp = 0.0
step_refn = 0.0

# Conventional stage (no Cc), m = +1 at the comparator threshold, vin = 0.2 V
# The Cs bottoms leave the inputs (1.0 V and 0.8 V) for REFP and REFN in amplification:
# REFP gives 0.5 pF x (1.3 - 1.0) V = 0.15 pC, REFN takes 0.5 pF x 0.3 V.
# REFP drops 0.15 pC / 20.5 pF = 7.317 mV, REFN rises as much: 14.63 mV, which is
# 3/4 Vref x Cs / (Cs + Cdec), the paper's worst case. This is the largest over codes and inputs.
# tau = 10.33 ns as in the first case, so SR_min = 7.317 mV / 10.33 ns = 0.7083 V/us.
[[droop]]
parameters = "model_typical.toml"
compensated = false
code = 1
phase = "amplify"
vin = 0.2
q_refp = 0.15e-12
q_refn = -0.15e-12
step_refp = -7.317e-3
step_refn = 7.317e-3
peak_droop = 14.63e-3
tau_refp = 10.33e-9
min_slew_rate_refp = 0.7083e6

# Conventional stage, m = -1 at vin = -0.5 V: the REFP side takes the N input, 1.15 V
# REFP gives 0.5 pF x (1.3 - 1.15) V = 75 fC; REFN takes 0.5 pF x (0.65 - 0.5) V = 75 fC.
# REFP drops 75 fC / 20.5 pF = 3.659 mV.
[[droop]]
parameters = "model_typical.toml"
compensated = false
code = -1
phase = "amplify"
vin = -0.5
q_refp = 75e-15
q_refn = -75e-15
step_refp = -3.659e-3
step_refn = 3.659e-3

# Conventional stage, m = 0: the Cs bottoms are shorted together and no reference is drawn
[[droop]]
parameters = "model_typical.toml"
compensated = false
code = 0
phase = "amplify"
vin = 0.1
q_refp = 0.0
q_refn = 0.0
step_refp = 0.0
step_refn = 0.0

# Equation 4 alone: SR_min = |V_drop| / tau
# 10 mV / 5 ns = 2 V/us; the sign of the droop does not matter.
[[slew_rate]]
v_drop = 10e-3
tau = 5e-9
min_slew_rate = 2e6

[[slew_rate]]
v_drop = -3e-3
tau = 20e-9
min_slew_rate = 0.15e6

# Exponential recovery, equation 3: 10 mV x exp(-10 ns / 5 ns) = 1.3534 mV
[[recovery]]
v_drop = 10e-3
tau = 5e-9
slew_rate = "inf"
t = 10e-9
left = 1.3534e-3

# A slew rate above SR_min (2 V/us) changes nothing
[[recovery]]
v_drop = 10e-3
tau = 5e-9
slew_rate = 5e6
t = 10e-9
left = 1.3534e-3

# Slewing, equation 5: SR = 0.5 V/us is below SR_min = 2 V/us.
# Slewing ends with SR x tau = 2.5 mV left, at t0 = 10 mV / 0.5 V/us - 5 ns = 15 ns.
# At 10 ns it is still slewing: 10 mV - 0.5 V/us x 10 ns = 5 mV.
[[recovery]]
v_drop = 10e-3
tau = 5e-9
slew_rate = 0.5e6
t = 10e-9
left = 5e-3

# Same droop at 25 ns: 2.5 mV x exp(-(25 - 15) ns / 5 ns) = 0.33834 mV
[[recovery]]
v_drop = 10e-3
tau = 5e-9
slew_rate = 0.5e6
t = 25e-9
left = 0.33834e-3

# A rise (REFN) recovers the same way with its sign
[[recovery]]
v_drop = -10e-3
tau = 5e-9
slew_rate = 0.5e6
t = 25e-9
left = -0.33834e-3

# Settling, single pole (phase margin 90 degrees), 10 MHz crossover, no slewing
# omega_u = 2 pi 10 MHz = 62.83 Mrad/s over 47 - 1 = 46 ns: exp(-2.890) = 0.05556.
# A 0.8 V step leaves 44.45 mV, 0.02778 of the 1.6 V full scale.
[[settling]]
parameters = "model_typical.toml"
ota = { crossover_hz = 10e6, phase_margin_deg = 90.0, slew_v_per_s = 1e12 }
step = 0.8
error = 0.02778

# Single pole with slewing at 20 V/us
# Slewing ends when omega_u x error = SR, with 20 V/us / 62.83 Mrad/s = 0.3183 V left,
# after (0.8 - 0.3183) V / 20 V/us = 24.08 ns. The last 21.92 ns settle by exp(-1.3770) = 0.2523:
# 80.31 mV left, 0.05020 of full scale.
[[settling]]
parameters = "model_typical.toml"
ota = { crossover_hz = 10e6, phase_margin_deg = 90.0, slew_v_per_s = 20e6 }
step = 0.8
error = 0.05020

# Two poles, 20 MHz crossover, 60 degrees, 20 ns window (phase 21 ns, edge 1 ns), no slewing
# omega_c = 125.66 Mrad/s; omega_u = omega_c / sin 60 = 145.10 Mrad/s; omega_2 = omega_c tan 60 = 217.66 Mrad/s.
# omega_n = sqrt(omega_u omega_2) = 177.72 Mrad/s, zeta = omega_2 / (2 omega_n) = 0.6124,
# omega_d = omega_n sqrt(1 - zeta^2) = 140.50 Mrad/s.
# Error left: exp(-zeta omega_n t) (cos omega_d t + zeta / sqrt(1 - zeta^2) sin omega_d t)
# = exp(-2.1766) (cos 2.8099 + 0.7746 sin 2.8099) = 0.11343 x (-0.9455 + 0.2522) = -0.07864,
# an overshoot of 62.91 mV on 0.8 V, so -0.03932 of full scale.
[[settling]]
parameters = "model_typical.toml"
ota = { crossover_hz = 20e6, phase_margin_deg = 60.0, slew_v_per_s = 1e12 }
timing = { phase = 21e-9, edge = 1e-9 }
step = 0.8
error = -0.03932

# Settling time to 0.2% of a 0.8 V step, two poles, no slewing, at the slow loop bandwidth
# beta omega_t = 2 pi x 110 MHz / 3 = 230.38 Mrad/s is omega_u. At 55 degrees the second pole sits at
# omega_u sin 55 tan 55 = 1.170 omega_u and the crossover at omega_u sin 55, 30.04 MHz.
# omega_n = 249.18 Mrad/s, zeta = 0.5408, omega_d = 209.60 Mrad/s. At 47.4 ns the error is
# exp(-6.3876) (cos 9.9351 + 0.6429 sin 9.9351) = 0.0016823 x (-0.8726 - 0.3140) = -0.19963%,
# its last crossing of the 0.2% band.
[[settling_time]]
parameters = "model_typical.toml"
ota = { crossover_hz = 30.036e6, phase_margin_deg = 55.0, slew_v_per_s = 1e12 }
step = 0.8
tolerance = 2e-3
time = 47.4e-9
zeta = 0.5408

# The same at 65 degrees: second pole 1.944 omega_u, crossover omega_u sin 65 = 33.23 MHz,
# omega_n = 321.18 Mrad/s, zeta = 0.6971, omega_d = 230.29 Mrad/s. At 28.9 ns the error is
# exp(-6.4703) (cos 6.6554 + 0.9722 sin 6.6554) = 0.0015488 x (0.9315 + 0.3536) = 0.19904%.
[[settling_time]]
parameters = "model_typical.toml"
ota = { crossover_hz = 33.231e6, phase_margin_deg = 65.0, slew_v_per_s = 1e12 }
step = 0.8
tolerance = 2e-3
time = 28.9e-9
zeta = 0.6971
