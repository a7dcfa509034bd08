# Sigma by sensitivity

ASAP7 ships no statistics. Every sigma and correlation below is a user input: the request's own spread from `tests/cases/drives/r_x1_studies.toml`, and the two fixed cases of the check.

Written by `afmatch sigma tests/cases/drives/r_x1_studies.toml` (afmatch/sigma.py). The macro `afm_n20_x1_a_nand2xp5_r` is run whole in ngspice at tt 0.70 V 25 C, `req_in` driven by the kit's driver waveform at 40 ps, rising and then falling, into 5.76 fF. The delay is `req_in` to `req_out` at 50% for each `req_in` edge, and the mean is that of the two edges. Threshold shifts are global, a rise of the magnitude of every device's threshold of that type written as `DELVTRAND = -shift`, and the L shift is added to every device's L.

The sensitivities are central differences over 10 mV in Vthn, 10 mV in \|Vthp\| and 0.5 nm in L: 7 transients in one deck. The first-order sigma is Equation (10) of *Statistical Performance Analysis Framework for Bundled-Data Asynchronous Circuits With Dynamic Voltage Scaling* (Section 4.1.1), covariance term included. The Monte Carlo draws 100 global shifts per case from seed 1 with numpy's generator, correlated by the Cholesky factor of the covariance, and runs them as 100 transients in one deck per case. The check holds the first-order sigma within 20% of the Monte Carlo sigma or 0.5 ps, whichever is larger. The standard error of a 100-sample sigma is about 7.1%, so 20% is 2.8 standard errors. The column 'first order on the draws' applies the sensitivities to the same 100 draws; where it lies near the Monte Carlo sigma, the gap to Equation (10) is the draws' sampling error.

## Sensitivities

Nominal delay: 272.92 ps with `req_in` rising, 273.78 ps falling.

| delay | Vthn (ps/mV) | \|Vthp\| (ps/mV) | L (ps/nm) |
|---|---|---|---|
| rise | 0.5249 | 0.4505 | 7.4870 |
| fall | 0.2957 | 0.6161 | 7.7810 |
| mean | 0.4103 | 0.5333 | 7.6340 |

## Sigma

| case | spread | delay | Equation (10) (ps) | Monte Carlo (ps) | first order on the draws (ps) | error | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|
| request | Vthn 15 mV, \|Vthp\| 15 mV, L 0.5 nm; corr_vthn_abs_vthp +0.30, corr_vthn_l +0.20, corr_abs_vthp_l +0.20 | rise | 13.247 | 11.457 ± 0.814 | 11.320 | +15.63% | 2.291 | pass |
| request |  | fall | 12.888 | 10.722 ± 0.762 | 10.689 | +20.20% | 2.144 | MISS |
| request |  | mean | 12.946 | 10.946 ± 0.778 | 10.865 | +18.27% | 2.189 | pass |
| corr_minus_0p8 | Vthn 20 mV, \|Vthp\| 20 mV, L 0 nm; corr_vthn_abs_vthp -0.80, corr_vthn_l +0.00, corr_abs_vthp_l +0.00 | rise | 6.328 | 5.656 ± 0.402 | 5.332 | +11.87% | 1.131 | pass |
| corr_minus_0p8 |  | fall | 8.379 | 7.838 ± 0.557 | 8.015 | +6.91% | 1.568 | pass |
| corr_minus_0p8 |  | mean | 6.408 | 5.708 ± 0.406 | 5.716 | +12.26% | 1.142 | pass |
| corr_plus_0p8 | Vthn 20 mV, \|Vthp\| 20 mV, L 0 nm; corr_vthn_abs_vthp +0.80, corr_vthn_l +0.00, corr_abs_vthp_l +0.00 | rise | 18.512 | 17.542 ± 1.247 | 16.946 | +5.53% | 3.508 | pass |
| corr_plus_0p8 |  | fall | 17.419 | 16.045 ± 1.140 | 15.573 | +8.56% | 3.209 | pass |
| corr_plus_0p8 |  | mean | 17.920 | 16.749 ± 1.190 | 16.217 | +6.99% | 3.350 | pass |

## Run counts

| part | transients |
|---|---|
| sensitivities, every case | 7 |
| Monte Carlo, request | 100 |
| Monte Carlo, corr_minus_0p8 | 100 |
| Monte Carlo, corr_plus_0p8 | 100 |

![Monte Carlo delays](drives_r_x1_sigma.png)

Histograms of the Monte Carlo mean delay per case, with the normal curve of the nominal delay and the first-order sigma over each.
