# Sigma by sensitivity

ASAP7 ships no statistics. Every sigma and correlation below is a user input: the request's own spread from `requests/ci.toml`, and the two fixed cases of the check.

Written by `afmatch sigma requests/ci.toml` (afmatch/sigma.py). The macro `afm_n20_xp5_a_nand2xp5_r` is run whole in ngspice at tt 0.70 V 25 C, `req_in` driven by the kit's driver waveform at 40 ps, rising and then falling, into 5.76 fF. The delay is `req_in` to `req_out` at 50% for each `req_in` edge, and the mean is that of the two edges. Threshold shifts are global, a rise of the magnitude of every device's threshold of that type written as `DELVTRAND = -shift`, and the L shift is added to every device's L.

The sensitivities are central differences over 10 mV in Vthn, 10 mV in \|Vthp\| and 0.5 nm in L: 7 transients in one deck. The first-order sigma is Equation (10) of *Statistical Performance Analysis Framework for Bundled-Data Asynchronous Circuits With Dynamic Voltage Scaling* (Section 4.1.1), covariance term included. The Monte Carlo draws 100 global shifts per case from seed 1 with numpy's generator, correlated by the Cholesky factor of the covariance, and runs them as 100 transients in one deck per case. The check holds the first-order sigma within 20% of the Monte Carlo sigma or 0.5 ps, whichever is larger. The standard error of a 100-sample sigma is about 7.1%, so 20% is 2.8 standard errors. The column 'first order on the draws' applies the sensitivities to the same 100 draws; where it lies near the Monte Carlo sigma, the gap to Equation (10) is the draws' sampling error.

## Sensitivities

Nominal delay: 239.35 ps with `req_in` rising, 242.08 ps falling.

| delay | Vthn (ps/mV) | \|Vthp\| (ps/mV) | L (ps/nm) |
|---|---|---|---|
| rise | 0.5135 | 0.3585 | 6.6090 |
| fall | 0.3022 | 0.5292 | 6.9650 |
| mean | 0.4079 | 0.4438 | 6.7870 |

## Sigma

| case | spread | delay | Equation (10) (ps) | Monte Carlo (ps) | first order on the draws (ps) | error | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|
| request | Vthn 15 mV, \|Vthp\| 15 mV, L 0.5 nm; corr_vthn_abs_vthp +0.30, corr_vthn_l +0.20, corr_abs_vthp_l +0.20 | rise | 11.887 | 10.415 ± 0.740 | 10.264 | +14.13% | 2.083 | pass |
| request |  | fall | 11.604 | 9.729 ± 0.691 | 9.656 | +19.28% | 1.946 | pass |
| request |  | mean | 11.621 | 9.932 ± 0.706 | 9.821 | +17.01% | 1.986 | pass |
| corr_minus_0p8 | Vthn 20 mV, \|Vthp\| 20 mV, L 0 nm; corr_vthn_abs_vthp -0.80, corr_vthn_l +0.00, corr_abs_vthp_l +0.00 | rise | 6.250 | 5.734 ± 0.408 | 5.345 | +9.00% | 1.147 | pass |
| corr_minus_0p8 |  | fall | 6.797 | 6.246 ± 0.444 | 6.383 | +8.82% | 1.249 | pass |
| corr_minus_0p8 |  | mean | 5.430 | 4.787 ± 0.340 | 4.674 | +13.42% | 0.957 | pass |
| corr_plus_0p8 | Vthn 20 mV, \|Vthp\| 20 mV, L 0 nm; corr_vthn_abs_vthp +0.80, corr_vthn_l +0.00, corr_abs_vthp_l +0.00 | rise | 16.573 | 15.859 ± 1.127 | 15.257 | +4.50% | 3.172 | pass |
| corr_plus_0p8 |  | fall | 15.841 | 14.735 ± 1.047 | 14.222 | +7.50% | 2.947 | pass |
| corr_plus_0p8 |  | mean | 16.161 | 15.254 ± 1.084 | 14.697 | +5.95% | 3.051 | pass |

## Run counts

| part | transients |
|---|---|
| sensitivities, every case | 7 |
| Monte Carlo, request | 100 |
| Monte Carlo, corr_minus_0p8 | 100 |
| Monte Carlo, corr_plus_0p8 | 100 |

![Monte Carlo delays](ci_sigma.png)

Histograms of the Monte Carlo mean delay per case, with the normal curve of the nominal delay and the first-order sigma over each.
