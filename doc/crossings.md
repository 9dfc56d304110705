# Crossings of the corners

Written by `make crossings` on the merged extraction of the drawn core (slicer_trim) and the schematic of the other blocks. Each section is one `signoff sim` command on benches/crossings.toml (the range and wdac benches with the centre step, step ratio, compression and compliance rows, and the trim range rows of the specification), its exit status and all that it printed, failures included. The range bench holds the slicer, its trim DAC, trim_ref and the bias tree, and the wdac bench the weight DAC. The passives crossings run the range bench alone, since the weight DAC has no rppd or MIM; the range bench prints the sheet resistance and MIM capacitance per area that it simulated.

## slow_cold_1v32

`signoff sim benches/crossings.toml range wdac --corner ss_m40C_1v08 --at vdd=1.32 --at dvdd=1.32 --samples 0 -j 2`, exit status 1.

```
range ss_m40C_1v08 dvdd=1.32 vdd=1.32: vdn=-0.05035..0.05179, tcn=0..63, xflag=0, railed=0, vrs=0.28232, ibg=9.181e-06, v31=-0.00070221, v33=0.0021666, low_mv=-50.345, high_mv=51.795, cover_mv=50.345, step_31_32_mv=1.52, centre_step_mv=1.54, step_lo_mv=1.64, step_hi_mv=1.6, dc_step_mv=1.4344, step_ratio=1.0736, compression=1.0649, code_lo=10, code_hi=52, rsh_kit=286, rsh_sim=281.62, ibias_ua=9.181, cap_carea=1.65e-15
wdac ss_m40C_1v08 dvdd=1.32 vdd=1.32: full_scale_ua=18.544, fs_low_ua=18.494, fs_high_ua=18.557, compliance_pct=0.2699, dnl_lsb=0.0001, inl_lsb=0.001, min_step_lsb=1
row trim_range_low, met on the schematic: -50.345 mV (at most -40) at ss_m40C_1v08 dvdd=1.32 vdd=1.32
row trim_range_high, met on the schematic: 51.795 mV (at least 40) at ss_m40C_1v08 dvdd=1.32 vdd=1.32
row crossing_centre_step, met on the schematic: 1.54 mV (at least 1.33, at most 1.6) at ss_m40C_1v08 dvdd=1.32 vdd=1.32
row crossing_step_ratio, missed on the schematic: 1.07361 (at least 0.95, at most 1.05) at ss_m40C_1v08 dvdd=1.32 vdd=1.32
row crossing_compression, missed on the schematic: 1.06494 (at most 1.05) at ss_m40C_1v08 dvdd=1.32 vdd=1.32
row crossing_wdac_compliance, met on the schematic: 0.269902 % (at most 2) at ss_m40C_1v08 dvdd=1.32 vdd=1.32
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, sg13g2_buf_1, weight_dac; runs in build/crossings/slow_cold_1v32/spec
```

## slow_hot

`signoff sim benches/crossings.toml range wdac --corner ss_m40C_1v08 --at temp=85 --samples 0 -j 2`, exit status 1.

```
range ss_m40C_1v08 temp=85.0: vdn=-0.04902..0.05018, tcn=0..63, xflag=0, railed=0, vrs=0.28815, ibg=8.9953e-06, v31=-0.00072112, v33=0.002246, low_mv=-49.015, high_mv=50.185, cover_mv=49.015, step_31_32_mv=1.41, centre_step_mv=1.48, step_lo_mv=1.55, step_hi_mv=1.6, dc_step_mv=1.4835, step_ratio=0.99761, compression=1.0811, code_lo=10, code_hi=53, rsh_kit=286, rsh_sim=287.45, ibias_ua=8.9953, cap_carea=1.65e-15
wdac ss_m40C_1v08 temp=85.0: full_scale_ua=18.014, fs_low_ua=17.992, fs_high_ua=18.044, compliance_pct=0.16707, dnl_lsb=0.0003, inl_lsb=0.0027, min_step_lsb=0.9999
row trim_range_low, met on the schematic: -49.015 mV (at most -40) at ss_m40C_1v08 temp=85.0
row trim_range_high, met on the schematic: 50.185 mV (at least 40) at ss_m40C_1v08 temp=85.0
row crossing_centre_step, met on the schematic: 1.48 mV (at least 1.33, at most 1.6) at ss_m40C_1v08 temp=85.0
row crossing_step_ratio, met on the schematic: 0.997613 (at least 0.95, at most 1.05) at ss_m40C_1v08 temp=85.0
row crossing_compression, missed on the schematic: 1.08108 (at most 1.05) at ss_m40C_1v08 temp=85.0
row crossing_wdac_compliance, met on the schematic: 0.167074 % (at most 2) at ss_m40C_1v08 temp=85.0
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, sg13g2_buf_1, weight_dac; runs in build/crossings/slow_hot/spec
```

## fast_hot_1v08

`signoff sim benches/crossings.toml range wdac --corner ff_85C_1v32 --at vdd=1.08 --at dvdd=1.08 --samples 0 -j 2`, exit status 1.

```
range ff_85C_1v32 dvdd=1.08 vdd=1.08: vdn=-0.04928..0.05101, tcn=0..63, xflag=0, railed=0, vrs=0.23588, ibg=1.0989e-05, v31=-0.00073229, v33=0.0022855, low_mv=-49.275, high_mv=51.015, cover_mv=49.275, step_31_32_mv=1.65, centre_step_mv=1.615, step_lo_mv=1.57, step_hi_mv=1.55, dc_step_mv=1.5089, step_ratio=1.0703, compression=0.97214, code_lo=10, code_hi=52, rsh_kit=234, rsh_sim=235.18, ibias_ua=10.989, cap_carea=1.35e-15
wdac ff_85C_1v32 dvdd=1.08 vdd=1.08: full_scale_ua=22.111, fs_low_ua=22.061, fs_high_ua=22.151, compliance_pct=0.2253, dnl_lsb=0.0002, inl_lsb=0.0017, min_step_lsb=0.9998
row trim_range_low, met on the schematic: -49.275 mV (at most -40) at ff_85C_1v32 dvdd=1.08 vdd=1.08
row trim_range_high, met on the schematic: 51.015 mV (at least 40) at ff_85C_1v32 dvdd=1.08 vdd=1.08
row crossing_centre_step, missed on the schematic: 1.615 mV (at least 1.33, at most 1.6) at ff_85C_1v32 dvdd=1.08 vdd=1.08
row crossing_step_ratio, missed on the schematic: 1.07032 (at least 0.95, at most 1.05) at ff_85C_1v32 dvdd=1.08 vdd=1.08
row crossing_compression, met on the schematic: 0.972136 (at most 1.05) at ff_85C_1v32 dvdd=1.08 vdd=1.08
row crossing_wdac_compliance, met on the schematic: 0.225298 % (at most 2) at ff_85C_1v32 dvdd=1.08 vdd=1.08
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, sg13g2_buf_1, weight_dac; runs in build/crossings/fast_hot_1v08/spec
```

## fast_cold

`signoff sim benches/crossings.toml range wdac --corner ff_85C_1v32 --at temp=-40 --samples 0 -j 2`, exit status 1.

```
range ff_85C_1v32 temp=-40.0: vdn=-0.05103..0.05277, tcn=0..63, xflag=0, railed=0, vrs=0.23113, ibg=1.1215e-05, v31=-0.00072799, v33=0.0022374, low_mv=-51.025, high_mv=52.775, cover_mv=51.025, step_31_32_mv=1.67, centre_step_mv=1.625, step_lo_mv=1.65, step_hi_mv=1.63, dc_step_mv=1.4827, step_ratio=1.096, compression=1.0154, code_lo=10, code_hi=52, rsh_kit=234, rsh_sim=230.43, ibias_ua=11.215, cap_carea=1.35e-15
wdac ff_85C_1v32 temp=-40.0: full_scale_ua=22.695, fs_low_ua=22.607, fs_high_ua=22.715, compliance_pct=0.38603, dnl_lsb=0.0001, inl_lsb=0.001, min_step_lsb=0.9999
row trim_range_low, met on the schematic: -51.025 mV (at most -40) at ff_85C_1v32 temp=-40.0
row trim_range_high, met on the schematic: 52.775 mV (at least 40) at ff_85C_1v32 temp=-40.0
row crossing_centre_step, missed on the schematic: 1.625 mV (at least 1.33, at most 1.6) at ff_85C_1v32 temp=-40.0
row crossing_step_ratio, missed on the schematic: 1.09599 (at least 0.95, at most 1.05) at ff_85C_1v32 temp=-40.0
row crossing_compression, met on the schematic: 1.01538 (at most 1.05) at ff_85C_1v32 temp=-40.0
row crossing_wdac_compliance, met on the schematic: 0.386032 % (at most 2) at ff_85C_1v32 temp=-40.0
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, sg13g2_buf_1, weight_dac; runs in build/crossings/fast_cold/spec
```

## passives_wcs_ff

`signoff sim benches/crossings.toml range --corner ff_85C_1v32 --at rsh_rppd=286 --at cap_carea=1.65e-15 --samples 0 -j 2`, exit status 1.

```
range ff_85C_1v32 cap_carea=1.65e-15 rsh_rppd=286.0: vdn=-0.05094..0.05255, tcn=0..63, xflag=0, railed=0, vrs=0.28815, ibg=8.9953e-06, v31=-0.00075124, v33=0.0023147, low_mv=-50.935, high_mv=52.555, cover_mv=50.935, step_31_32_mv=1.71, centre_step_mv=1.665, step_lo_mv=1.6, step_hi_mv=1.61, dc_step_mv=1.533, step_ratio=1.0861, compression=0.96697, code_lo=10, code_hi=52, rsh_kit=286, rsh_sim=287.45, ibias_ua=8.9953, cap_carea=1.65e-15
row trim_range_low, met on the schematic: -50.935 mV (at most -40) at ff_85C_1v32 cap_carea=1.65e-15 rsh_rppd=286.0
row trim_range_high, met on the schematic: 52.555 mV (at least 40) at ff_85C_1v32 cap_carea=1.65e-15 rsh_rppd=286.0
row crossing_centre_step, missed on the schematic: 1.665 mV (at least 1.33, at most 1.6) at ff_85C_1v32 cap_carea=1.65e-15 rsh_rppd=286.0
row crossing_step_ratio, missed on the schematic: 1.08612 (at least 0.95, at most 1.05) at ff_85C_1v32 cap_carea=1.65e-15 rsh_rppd=286.0
row crossing_compression, met on the schematic: 0.966967 (at most 1.05) at ff_85C_1v32 cap_carea=1.65e-15 rsh_rppd=286.0
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, sg13g2_buf_1; runs in build/crossings/passives_wcs_ff/spec
```

## passives_bcs_ss

`signoff sim benches/crossings.toml range --corner ss_m40C_1v08 --at rsh_rppd=234 --at cap_carea=1.35e-15 --samples 0 -j 2`, exit status 1.

```
range ss_m40C_1v08 cap_carea=1.35e-15 rsh_rppd=234.0: vdn=-0.0473..0.04811, tcn=0..63, xflag=0, railed=0, vrs=0.23113, ibg=1.1215e-05, v31=-0.0006488, v33=0.0020814, low_mv=-47.295, high_mv=48.115, cover_mv=47.295, step_31_32_mv=1.38, centre_step_mv=1.43, step_lo_mv=1.51, step_hi_mv=1.54, dc_step_mv=1.3651, step_ratio=1.0475, compression=1.0769, code_lo=9, code_hi=54, rsh_kit=234, rsh_sim=230.43, ibias_ua=11.215, cap_carea=1.35e-15
row trim_range_low, met on the schematic: -47.295 mV (at most -40) at ss_m40C_1v08 cap_carea=1.35e-15 rsh_rppd=234.0
row trim_range_high, met on the schematic: 48.115 mV (at least 40) at ss_m40C_1v08 cap_carea=1.35e-15 rsh_rppd=234.0
row crossing_centre_step, met on the schematic: 1.43 mV (at least 1.33, at most 1.6) at ss_m40C_1v08 cap_carea=1.35e-15 rsh_rppd=234.0
row crossing_step_ratio, met on the schematic: 1.04753 (at least 0.95, at most 1.05) at ss_m40C_1v08 cap_carea=1.35e-15 rsh_rppd=234.0
row crossing_compression, missed on the schematic: 1.07692 (at most 1.05) at ss_m40C_1v08 cap_carea=1.35e-15 rsh_rppd=234.0
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, sg13g2_buf_1; runs in build/crossings/passives_bcs_ss/spec
```
