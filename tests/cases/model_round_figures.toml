# Model parameters for the tests of model/: round figures of the channel's order, written
# by hand, not from a simulation.
corner = "test case"
temp = 27
t_int = 100e-6
a0 = 1e5
g_m = 200e-6
q_inj = 1e-15
q_ped = -0.1e-15
c_h = 2e-12
i_leak = 3e-12
i_dark = 20e-12
t_dark = 85
dark_doubling = 10
dark = 1
q_reset = 0.1e-15
f_cl = 1e6
f_reset = 5e6
ota_white = 2.25e-16
ota_flicker = 6.75e-12
r_ref = 1e3
c_ref = 100e-12
sh_noise = 30e-6
buffer_noise = 80e-6
sh_buffer_frozen_noise = 60e-6
core_noise = 50e-6
photodiode_noise = 20e-6
drive_noise = 5e-6
f_low = 1
f_high = 1e9

[c_f]
c1 = 0.667e-12
c10 = 6.67e-12

[k]
c1 = 4
c10 = 0.4

[c_load_f]
c1 = 5.5e-12
c10 = 11.5e-12
