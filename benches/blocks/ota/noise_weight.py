# OTA integrate-phase noise term from the noise bench's spectrum (architecture, noise estimate, method (b)):
# usage: noise_weight.py NOISE_OUT.txt K   (NOISE_OUT.txt: wrdata of the blk_ota_noise run folder)
# sigma^2 = integral of S_out(f) |(1+k) - k exp(-j 2 pi f T)|^2 / (1+k)^2 df, S_out = |(1+k) H_cl|^2 v_n^2
import sys, numpy as np
d = np.loadtxt(sys.argv[1]); k = float(sys.argv[2]); T = 100e-6
f, on = d[:, 0], d[:, 1]
fg = np.concatenate([np.linspace(1, 2e6, 4_000_001), np.logspace(np.log10(2e6), 8, 20000)[1:]])
S = np.exp(np.interp(np.log(fg), np.log(f), np.log(on**2)))
w = np.abs((1 + k) - k * np.exp(-2j * np.pi * fg * T))**2 / (1 + k)**2
print("out_plain_uv = %.1f" % (1e6 * np.sqrt(np.trapezoid(S, fg))))
print("ota_int_term_uv = %.1f" % (1e6 * np.sqrt(np.trapezoid(S * w, fg))))
