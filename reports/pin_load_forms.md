Written by `python3 tests/cases/review/pin_load_forms.py requests/ci.toml tests/cases/pin_capacitance/r20_tt045.toml tests/cases/pin_capacitance/r20_oai21_b.toml tests/cases/pin_capacitance/l9_maji_x1.toml tests/cases/pin_capacitance/sl21_aoi22.toml`. The delay-matched load of each macro pin with the driver on the whole macro subcircuit and on the segment that the pin-capacitance check runs, at the written capacitance of `build/NAME/lib`.

| request | point | pin | edge | other inputs | written (fF) | whole macro (fF) | segment (fF) | segment − whole |
|---|---|---|---|---|---|---|---|---|
| ci | tt_0p70 | req_in | rise | join_b=1 | 0.3420 | 0.3429 | 0.3429 | +0.000% |
| ci | tt_0p70 | req_in | fall | join_b=1 | 0.3894 | 0.3901 | 0.3901 | -0.007% |
| ci | tt_0p70 | join_b | rise | req_in=1 | 0.3355 | 0.3366 | 0.3366 | -0.005% |
| ci | tt_0p70 | join_b | fall | req_in=1 | 0.3631 | 0.3624 | 0.3624 | +0.000% |
| ci | tt_0p50 | req_in | rise | join_b=1 | 0.3110 | 0.3107 | 0.3107 | +0.000% |
| ci | tt_0p50 | req_in | fall | join_b=1 | 0.3427 | 0.3443 | 0.3443 | +0.002% |
| ci | tt_0p50 | join_b | rise | req_in=1 | 0.3109 | 0.3109 | 0.3109 | +0.000% |
| ci | tt_0p50 | join_b | fall | req_in=1 | 0.3228 | 0.3235 | 0.3235 | -0.014% |
| ci | ss_0p63 | req_in | rise | join_b=1 | 0.3194 | 0.3191 | 0.3191 | +0.000% |
| ci | ss_0p63 | req_in | fall | join_b=1 | 0.3552 | 0.3561 | 0.3561 | +0.000% |
| ci | ss_0p63 | join_b | rise | req_in=1 | 0.3132 | 0.3138 | 0.3138 | +0.000% |
| ci | ss_0p63 | join_b | fall | req_in=1 | 0.3325 | 0.3329 | 0.3328 | -0.003% |
| pincap_r20_tt045 | tt_0p45 | req_in | rise | join_b=1 | 0.3017 | 0.3014 | 0.3014 | +0.000% |
| pincap_r20_tt045 | tt_0p45 | req_in | fall | join_b=1 | 0.3272 | 0.3287 | 0.3288 | +0.002% |
| pincap_r20_tt045 | tt_0p45 | join_b | rise | req_in=1 | 0.3022 | 0.3021 | 0.3021 | +0.000% |
| pincap_r20_tt045 | tt_0p45 | join_b | fall | req_in=1 | 0.3089 | 0.3093 | 0.3092 | -0.028% |
| pincap_r20_oai21_b | ss_0p63 | req_in | rise | join_a2=0 join_b=1 | 0.3096 | 0.3087 | 0.3087 | +0.000% |
| pincap_r20_oai21_b | ss_0p63 | req_in | fall | join_a2=0 join_b=1 | 0.3283 | 0.3271 | 0.3271 | -0.003% |
| pincap_r20_oai21_b | ss_0p63 | join_a2 | rise | req_in=0 join_b=1 | 0.3604 | 0.3608 | 0.3608 | -0.003% |
| pincap_r20_oai21_b | ss_0p63 | join_a2 | fall | req_in=0 join_b=1 | 0.3593 | 0.3602 | 0.3602 | +0.000% |
| pincap_r20_oai21_b | ss_0p63 | join_b | rise | req_in=0 join_a2=1 | 0.3879 | 0.3875 | 0.3875 | +0.000% |
| pincap_r20_oai21_b | ss_0p63 | join_b | rise | req_in=1 join_a2=0 | 0.3879 | 0.3881 | 0.3881 | -0.000% |
| pincap_r20_oai21_b | ss_0p63 | join_b | rise | req_in=1 join_a2=1 | 0.3879 | 0.3876 | 0.3876 | -0.002% |
| pincap_r20_oai21_b | ss_0p63 | join_b | fall | req_in=0 join_a2=1 | 0.3909 | 0.3914 | 0.3914 | +0.000% |
| pincap_r20_oai21_b | ss_0p63 | join_b | fall | req_in=1 join_a2=0 | 0.3909 | 0.3914 | 0.3914 | -0.002% |
| pincap_r20_oai21_b | ss_0p63 | join_b | fall | req_in=1 join_a2=1 | 0.3909 | 0.3918 | 0.3917 | -0.002% |
| pincap_l9_maji_x1 | tt_0p70 | req_in | rise | join_b=0 join_c=1 | 0.6864 | 0.6758 | 0.6758 | +0.000% |
| pincap_l9_maji_x1 | tt_0p70 | req_in | fall | join_b=0 join_c=1 | 0.7752 | 0.7717 | 0.7717 | +0.000% |
| pincap_l9_maji_x1 | tt_0p70 | join_b | rise | req_in=1 join_c=1 | 0.8428 | 0.8435 | 0.8435 | -0.002% |
| pincap_l9_maji_x1 | tt_0p70 | join_b | rise | req_in=0 join_c=0 | 0.8428 | 0.8339 | 0.8339 | +0.000% |
| pincap_l9_maji_x1 | tt_0p70 | join_b | fall | req_in=1 join_c=1 | 0.8509 | 0.8266 | 0.8266 | +0.000% |
| pincap_l9_maji_x1 | tt_0p70 | join_b | fall | req_in=0 join_c=0 | 0.8509 | 0.8503 | 0.8503 | +0.000% |
| pincap_l9_maji_x1 | tt_0p70 | join_c | rise | req_in=1 join_b=1 | 0.8632 | 0.8706 | 0.8706 | +0.000% |
| pincap_l9_maji_x1 | tt_0p70 | join_c | rise | req_in=0 join_b=0 | 0.8632 | 0.8574 | 0.8574 | +0.000% |
| pincap_l9_maji_x1 | tt_0p70 | join_c | fall | req_in=1 join_b=1 | 0.8596 | 0.8425 | 0.8425 | -0.002% |
| pincap_l9_maji_x1 | tt_0p70 | join_c | fall | req_in=0 join_b=0 | 0.8596 | 0.8598 | 0.8598 | +0.000% |
| pincap_sl21_aoi22 | ff_0p77 | req_in | rise | join_a2=1 join_b1=0 join_b2=0 | 0.4760 | 0.4890 | 0.4890 | +0.000% |
| pincap_sl21_aoi22 | ff_0p77 | req_in | fall | join_a2=1 join_b1=0 join_b2=0 | 0.4851 | 0.4854 | 0.4854 | +0.000% |
| pincap_sl21_aoi22 | ff_0p77 | join_a2 | rise | req_in=0 join_b1=0 join_b2=0 | 0.5048 | 0.5093 | 0.5093 | +0.000% |
| pincap_sl21_aoi22 | ff_0p77 | join_a2 | rise | req_in=0 join_b1=0 join_b2=1 | 0.5048 | 0.5092 | 0.5092 | +0.000% |
| pincap_sl21_aoi22 | ff_0p77 | join_a2 | rise | req_in=0 join_b1=1 join_b2=0 | 0.5048 | 0.5092 | 0.5092 | +0.000% |
| pincap_sl21_aoi22 | ff_0p77 | join_a2 | fall | req_in=0 join_b1=0 join_b2=0 | 0.5255 | 0.5251 | 0.5251 | +0.000% |
| pincap_sl21_aoi22 | ff_0p77 | join_a2 | fall | req_in=0 join_b1=0 join_b2=1 | 0.5255 | 0.5272 | 0.5272 | -0.005% |
| pincap_sl21_aoi22 | ff_0p77 | join_a2 | fall | req_in=0 join_b1=1 join_b2=0 | 0.5255 | 0.5251 | 0.5251 | -0.005% |
| pincap_sl21_aoi22 | ff_0p77 | join_b1 | rise | req_in=1 join_a2=0 join_b2=1 | 0.5362 | 0.5473 | 0.5473 | +0.000% |
| pincap_sl21_aoi22 | ff_0p77 | join_b1 | rise | req_in=1 join_a2=1 join_b2=1 | 0.5362 | 0.5417 | 0.5417 | -0.005% |
| pincap_sl21_aoi22 | ff_0p77 | join_b1 | rise | req_in=0 join_a2=0 join_b2=1 | 0.5362 | 0.5417 | 0.5417 | +0.000% |
| pincap_sl21_aoi22 | ff_0p77 | join_b1 | fall | req_in=1 join_a2=0 join_b2=1 | 0.5082 | 0.5087 | 0.5087 | +0.000% |
| pincap_sl21_aoi22 | ff_0p77 | join_b1 | fall | req_in=1 join_a2=1 join_b2=1 | 0.5082 | 0.5012 | 0.5012 | +0.000% |
| pincap_sl21_aoi22 | ff_0p77 | join_b1 | fall | req_in=0 join_a2=0 join_b2=1 | 0.5082 | 0.5009 | 0.5009 | +0.000% |
| pincap_sl21_aoi22 | ff_0p77 | join_b2 | rise | req_in=1 join_a2=0 join_b1=1 | 0.4885 | 0.4942 | 0.4942 | +0.000% |
| pincap_sl21_aoi22 | ff_0p77 | join_b2 | rise | req_in=1 join_a2=1 join_b1=1 | 0.4885 | 0.4871 | 0.4871 | +0.000% |
| pincap_sl21_aoi22 | ff_0p77 | join_b2 | rise | req_in=0 join_a2=0 join_b1=1 | 0.4885 | 0.4870 | 0.4870 | +0.000% |
| pincap_sl21_aoi22 | ff_0p77 | join_b2 | fall | req_in=1 join_a2=0 join_b1=1 | 0.4926 | 0.4884 | 0.4884 | +0.000% |
| pincap_sl21_aoi22 | ff_0p77 | join_b2 | fall | req_in=1 join_a2=1 join_b1=1 | 0.4926 | 0.4813 | 0.4813 | +0.000% |
| pincap_sl21_aoi22 | ff_0p77 | join_b2 | fall | req_in=0 join_a2=0 join_b1=1 | 0.4926 | 0.4788 | 0.4788 | +0.000% |
| pincap_sl21_aoi22 | tt_0p55 | req_in | rise | join_a2=1 join_b1=0 join_b2=0 | 0.3817 | 0.3832 | 0.3832 | +0.000% |
| pincap_sl21_aoi22 | tt_0p55 | req_in | fall | join_a2=1 join_b1=0 join_b2=0 | 0.4045 | 0.4046 | 0.4046 | +0.000% |
| pincap_sl21_aoi22 | tt_0p55 | join_a2 | rise | req_in=0 join_b1=0 join_b2=0 | 0.4295 | 0.4308 | 0.4308 | +0.000% |
| pincap_sl21_aoi22 | tt_0p55 | join_a2 | rise | req_in=0 join_b1=0 join_b2=1 | 0.4295 | 0.4304 | 0.4304 | +0.000% |
| pincap_sl21_aoi22 | tt_0p55 | join_a2 | rise | req_in=0 join_b1=1 join_b2=0 | 0.4295 | 0.4304 | 0.4304 | +0.000% |
| pincap_sl21_aoi22 | tt_0p55 | join_a2 | fall | req_in=0 join_b1=0 join_b2=0 | 0.4356 | 0.4342 | 0.4342 | +0.004% |
| pincap_sl21_aoi22 | tt_0p55 | join_a2 | fall | req_in=0 join_b1=0 join_b2=1 | 0.4356 | 0.4352 | 0.4352 | +0.004% |
| pincap_sl21_aoi22 | tt_0p55 | join_a2 | fall | req_in=0 join_b1=1 join_b2=0 | 0.4356 | 0.4340 | 0.4341 | +0.004% |
| pincap_sl21_aoi22 | tt_0p55 | join_b1 | rise | req_in=1 join_a2=0 join_b2=1 | 0.4367 | 0.4414 | 0.4414 | +0.000% |
| pincap_sl21_aoi22 | tt_0p55 | join_b1 | rise | req_in=1 join_a2=1 join_b2=1 | 0.4367 | 0.4377 | 0.4377 | +0.000% |
| pincap_sl21_aoi22 | tt_0p55 | join_b1 | rise | req_in=0 join_a2=0 join_b2=1 | 0.4367 | 0.4377 | 0.4377 | +0.000% |
| pincap_sl21_aoi22 | tt_0p55 | join_b1 | fall | req_in=1 join_a2=0 join_b2=1 | 0.4264 | 0.4267 | 0.4267 | +0.000% |
| pincap_sl21_aoi22 | tt_0p55 | join_b1 | fall | req_in=1 join_a2=1 join_b2=1 | 0.4264 | 0.4236 | 0.4236 | +0.000% |
| pincap_sl21_aoi22 | tt_0p55 | join_b1 | fall | req_in=0 join_a2=0 join_b2=1 | 0.4264 | 0.4230 | 0.4230 | +0.000% |
| pincap_sl21_aoi22 | tt_0p55 | join_b2 | rise | req_in=1 join_a2=0 join_b1=1 | 0.4100 | 0.4115 | 0.4115 | +0.000% |
| pincap_sl21_aoi22 | tt_0p55 | join_b2 | rise | req_in=1 join_a2=1 join_b1=1 | 0.4100 | 0.4063 | 0.4063 | +0.000% |
| pincap_sl21_aoi22 | tt_0p55 | join_b2 | rise | req_in=0 join_a2=0 join_b1=1 | 0.4100 | 0.4063 | 0.4063 | +0.000% |
| pincap_sl21_aoi22 | tt_0p55 | join_b2 | fall | req_in=1 join_a2=0 join_b1=1 | 0.4113 | 0.4105 | 0.4105 | +0.000% |
| pincap_sl21_aoi22 | tt_0p55 | join_b2 | fall | req_in=1 join_a2=1 join_b1=1 | 0.4113 | 0.4086 | 0.4086 | -0.004% |
| pincap_sl21_aoi22 | tt_0p55 | join_b2 | fall | req_in=0 join_a2=0 join_b1=1 | 0.4113 | 0.4065 | 0.4065 | +0.000% |

The furthest segment lies 0.028% from the whole macro, and the limit is 0.5%.
