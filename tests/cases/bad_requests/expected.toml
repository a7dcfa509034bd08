# The first line that afmatch run prints for each request of this folder, run from the project's root.
[first_line]
"bom.toml" = "afmatch: tests/cases/bad_requests/bom.toml: begins with a UTF-8 byte-order mark, which TOML does not allow; save the file as UTF-8 without one"
"empty.toml" = "afmatch: tests/cases/bad_requests/empty.toml: holds no keys; a request needs name, kit, flavour, corners, vdd, and cells, the macro keys or both (doc/request.rst)"
"gates_without_window.toml" = "afmatch: tests/cases/bad_requests/gates_without_window.toml: skew_window_ps: missing; the skew sweep needs the stated window in ps, join minus request arrival, such as [-40, 40]"
"join_slew_limit_inf.toml" = "afmatch: tests/cases/bad_requests/join_slew_limit_inf.toml: join_slew_limit_ps: inf is not a value of the slew index of NAND2xp5_ASAP7_75t_R at tt (5, 10, 20, 40, 80, 160, 320 ps)"
"length_10000.toml" = "afmatch: tests/cases/bad_requests/length_10000.toml: length: 10000 stages is more than 64, the longest line that afmatch runs (doc/request.rst)"
"length_65.toml" = "afmatch: tests/cases/bad_requests/length_65.toml: length: 65 stages is more than 64, the longest line that afmatch runs (doc/request.rst)"
"length_huge.toml" = "afmatch: tests/cases/bad_requests/length_huge.toml: length: 9223372036854775807 stages is more than 64, the longest line that afmatch runs (doc/request.rst)"
"length_nan.toml" = "afmatch: tests/cases/bad_requests/length_nan.toml: length: nan must be a whole number of stages, at least 1"
"mis_points_without_gates.toml" = "afmatch: tests/cases/bad_requests/mis_points_without_gates.toml: mis_gates: missing; mis_points serves the skew sweep, which needs the join gates to sweep, from NAND2xp5, NOR2xp33, AOI22xp5, OAI21xp5, MAJIxp5"
"name_300.toml" = "afmatch: tests/cases/bad_requests/name_300.toml: name: 'aaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaa... has 300 characters; a name has at most 64"
"name_kit.toml" = "afmatch: tests/cases/bad_requests/name_kit.toml: name: 'kit' is a folder that afmatch or signoff writes in build/ (runs, kit, signoff); choose another name"
"name_runs.toml" = "afmatch: tests/cases/bad_requests/name_runs.toml: name: 'runs' is a folder that afmatch or signoff writes in build/ (runs, kit, signoff); choose another name"
"name_signoff.toml" = "afmatch: tests/cases/bad_requests/name_signoff.toml: name: 'signoff' is a folder that afmatch or signoff writes in build/ (runs, kit, signoff); choose another name"
"seed_past_64_bits.toml" = "afmatch: tests/cases/bad_requests/seed_past_64_bits.toml: seed: 99999999999999999999 must be a whole number from 0 to 9223372036854775807"
"sigma_slew_nan.toml" = "afmatch: tests/cases/bad_requests/sigma_slew_nan.toml: sigma.slew_ps: nan must be a finite number within the macro's grid, 5 to 320"
"skew_window_huge.toml" = "afmatch: tests/cases/bad_requests/skew_window_huge.toml: skew_window_ps: [-1000000000000.0, 40] reaches past 14285.7 ps; the sweep runs 2.5 times past each end, and a run lasts at most 50 ns"
"skew_window_inf.toml" = "afmatch: tests/cases/bad_requests/skew_window_inf.toml: skew_window_ps: [-inf, 40] must be two finite numbers, the first below zero and the second above"
"skew_window_past.toml" = "afmatch: tests/cases/bad_requests/skew_window_past.toml: skew_window_ps: [-40, 14286] reaches past 14285.7 ps; the sweep runs 2.5 times past each end, and a run lasts at most 50 ns"
"srbdhf_long_65.toml" = "afmatch: tests/cases/bad_requests/srbdhf_long_65.toml: srbdhf.long: 65 stages is more than 64, the longest path that afmatch runs (doc/request.rst)"
"vddfit_fit_inf.toml" = "afmatch: tests/cases/bad_requests/vddfit_fit_inf.toml: vddfit.fit: [0.5, 0.6, 0.7, inf] must be a list of voltages, finite numbers"
"vddfit_step_fine.toml" = "afmatch: tests/cases/bad_requests/vddfit_step_fine.toml: vddfit.step: 0.005 V is finer than 0.01 V, the finest step of the sweep, which runs the whole line at each voltage"
"vddfit_step_nan.toml" = "afmatch: tests/cases/bad_requests/vddfit_step_nan.toml: vddfit.step: nan must be a positive finite number of volts"
"voltage_missing.toml" = "afmatch: tests/cases/bad_requests/voltage_missing.toml: vdd.ss: missing; every corner of corners needs a list of voltages, such as ss = [0.63]"
"voltage_nan.toml" = "afmatch: tests/cases/bad_requests/voltage_nan.toml: vdd.tt: nan is not a finite number; a voltage must be a number of volts"
"voltage_scalar.toml" = "afmatch: tests/cases/bad_requests/voltage_scalar.toml: vdd.tt: 0.7 must be a list of voltages, such as tt = [0.70]"
"window_without_gates.toml" = "afmatch: tests/cases/bad_requests/window_without_gates.toml: mis_gates: missing; skew_window_ps serves the skew sweep, which needs the join gates to sweep, from NAND2xp5, NOR2xp33, AOI22xp5, OAI21xp5, MAJIxp5"
