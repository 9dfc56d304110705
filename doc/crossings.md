# Crossings of the corners

Written by `make crossings` on the schematic. Each section is one `signoff sim` command on benches/crossings.toml (the range and wdac benches with the centre step, step ratio, compression and compliance rows, and the trim range rows of the specification), its exit status and all that it printed, failures included. The range bench holds the slicer, its trim DAC, trim_ref and the bias tree, and the wdac bench the weight DAC. The passives crossings run the range bench alone, since the weight DAC has no rppd or MIM; the range bench prints the sheet resistance and MIM capacitance per area that it simulated.

## slow_cold_1v32

`signoff sim benches/crossings.toml range wdac --corner ss_m40C_1v08 --at vdd=1.32 --at dvdd=1.32 --samples 0 -j 1`, exit status 0.

```
range ss_m40C_1v08 dvdd=1.32 vdd=1.32: vdn=-0.04538..0.04535, tcn=0..63, xflag=0, railed=0, vrs=0.28232, ibg=9.181e-06, v31=-0.0006913, v33=0.0021328, low_mv=-45.375, high_mv=45.355, cover_mv=45.355, step_31_32_mv=1.44, centre_step_mv=1.445, step_lo_mv=1.44, step_hi_mv=1.51, dc_step_mv=1.412, step_ratio=1.0233, compression=1.045, code_lo=8, code_hi=55, rsh_kit=286, rsh_sim=281.62, ibias_ua=9.181, cap_carea=1.65e-15
wdac ss_m40C_1v08 dvdd=1.32 vdd=1.32: full_scale_ua=18.544, fs_low_ua=18.494, fs_high_ua=18.557, compliance_pct=0.2699, dnl_lsb=0.0001, inl_lsb=0.001, min_step_lsb=1
row trim_range_low, met on the schematic: -45.375 mV (at most -40) at ss_m40C_1v08 dvdd=1.32 vdd=1.32
row trim_range_high, met on the schematic: 45.355 mV (at least 40) at ss_m40C_1v08 dvdd=1.32 vdd=1.32
row crossing_centre_step, met on the schematic: 1.445 mV (at least 1.33, at most 1.6) at ss_m40C_1v08 dvdd=1.32 vdd=1.32
row crossing_step_ratio, met on the schematic: 1.02335 (at least 0.95, at most 1.05) at ss_m40C_1v08 dvdd=1.32 vdd=1.32
row crossing_compression, met on the schematic: 1.04498 (at most 1.05) at ss_m40C_1v08 dvdd=1.32 vdd=1.32
row crossing_wdac_compliance, met on the schematic: 0.269897 % (at most 2) at ss_m40C_1v08 dvdd=1.32 vdd=1.32
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, slicer_trim, sg13g2_buf_1 and 1 more; runs in build/crossings/slow_cold_1v32/spec
```

## slow_hot

`signoff sim benches/crossings.toml range wdac --corner ss_m40C_1v08 --at temp=85 --samples 0 -j 1`, exit status 0.

```
range ss_m40C_1v08 temp=85.0: vdn=-0.04622..0.04655, tcn=0..63, xflag=0, railed=0, vrs=0.28815, ibg=8.9953e-06, v31=-0.00071313, v33=0.0022211, low_mv=-46.215, high_mv=46.555, cover_mv=46.215, step_31_32_mv=1.52, centre_step_mv=1.485, step_lo_mv=1.45, step_hi_mv=1.47, dc_step_mv=1.4671, step_ratio=1.0122, compression=0.9899, code_lo=8, code_hi=54, rsh_kit=286, rsh_sim=287.45, ibias_ua=8.9953, cap_carea=1.65e-15
wdac ss_m40C_1v08 temp=85.0: full_scale_ua=18.014, fs_low_ua=17.992, fs_high_ua=18.044, compliance_pct=0.16707, dnl_lsb=0.0003, inl_lsb=0.0027, min_step_lsb=0.9999
row trim_range_low, met on the schematic: -46.215 mV (at most -40) at ss_m40C_1v08 temp=85.0
row trim_range_high, met on the schematic: 46.555 mV (at least 40) at ss_m40C_1v08 temp=85.0
row crossing_centre_step, met on the schematic: 1.485 mV (at least 1.33, at most 1.6) at ss_m40C_1v08 temp=85.0
row crossing_step_ratio, met on the schematic: 1.01218 (at least 0.95, at most 1.05) at ss_m40C_1v08 temp=85.0
row crossing_compression, met on the schematic: 0.989899 (at most 1.05) at ss_m40C_1v08 temp=85.0
row crossing_wdac_compliance, met on the schematic: 0.167074 % (at most 2) at ss_m40C_1v08 temp=85.0
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, slicer_trim, sg13g2_buf_1 and 1 more; runs in build/crossings/slow_hot/spec
```

## fast_hot_1v08

`signoff sim benches/crossings.toml range wdac --corner ff_85C_1v32 --at vdd=1.08 --at dvdd=1.08 --samples 0 -j 1`, exit status 0.

```
range ff_85C_1v32 dvdd=1.08 vdd=1.08: vdn=-0.04718..0.04717, tcn=0..63, xflag=0, railed=0, vrs=0.23588, ibg=1.0989e-05, v31=-0.00072669, v33=0.0022686, low_mv=-47.175, high_mv=47.175, cover_mv=47.175, step_31_32_mv=1.53, centre_step_mv=1.515, step_lo_mv=1.45, step_hi_mv=1.49, dc_step_mv=1.4976, step_ratio=1.0116, compression=0.9835, code_lo=9, code_hi=54, rsh_kit=234, rsh_sim=235.18, ibias_ua=10.989, cap_carea=1.35e-15
wdac ff_85C_1v32 dvdd=1.08 vdd=1.08: full_scale_ua=22.111, fs_low_ua=22.061, fs_high_ua=22.15, compliance_pct=0.22528, dnl_lsb=0.0002, inl_lsb=0.0017, min_step_lsb=0.9998
row trim_range_low, met on the schematic: -47.175 mV (at most -40) at ff_85C_1v32 dvdd=1.08 vdd=1.08
row trim_range_high, met on the schematic: 47.175 mV (at least 40) at ff_85C_1v32 dvdd=1.08 vdd=1.08
row crossing_centre_step, met on the schematic: 1.515 mV (at least 1.33, at most 1.6) at ff_85C_1v32 dvdd=1.08 vdd=1.08
row crossing_step_ratio, met on the schematic: 1.0116 (at least 0.95, at most 1.05) at ff_85C_1v32 dvdd=1.08 vdd=1.08
row crossing_compression, met on the schematic: 0.983498 (at most 1.05) at ff_85C_1v32 dvdd=1.08 vdd=1.08
row crossing_wdac_compliance, met on the schematic: 0.225276 % (at most 2) at ff_85C_1v32 dvdd=1.08 vdd=1.08
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, slicer_trim, sg13g2_buf_1 and 1 more; runs in build/crossings/fast_hot_1v08/spec
```

## fast_cold

`signoff sim benches/crossings.toml range wdac --corner ff_85C_1v32 --at temp=-40 --samples 0 -j 1`, exit status 0.

```
range ff_85C_1v32 temp=-40.0: vdn=-0.04694..0.0469, tcn=0..63, xflag=0, railed=0, vrs=0.23113, ibg=1.1215e-05, v31=-0.00071846, v33=0.0022075, low_mv=-46.935, high_mv=46.905, cover_mv=46.905, step_31_32_mv=1.48, centre_step_mv=1.47, step_lo_mv=1.48, step_hi_mv=1.43, dc_step_mv=1.463, step_ratio=1.0048, compression=1.0068, code_lo=9, code_hi=54, rsh_kit=234, rsh_sim=230.43, ibias_ua=11.215, cap_carea=1.35e-15
wdac ff_85C_1v32 temp=-40.0: full_scale_ua=22.695, fs_low_ua=22.607, fs_high_ua=22.715, compliance_pct=0.386, dnl_lsb=0.0001, inl_lsb=0.001, min_step_lsb=0.9999
row trim_range_low, met on the schematic: -46.935 mV (at most -40) at ff_85C_1v32 temp=-40.0
row trim_range_high, met on the schematic: 46.905 mV (at least 40) at ff_85C_1v32 temp=-40.0
row crossing_centre_step, met on the schematic: 1.47 mV (at least 1.33, at most 1.6) at ff_85C_1v32 temp=-40.0
row crossing_step_ratio, met on the schematic: 1.0048 (at least 0.95, at most 1.05) at ff_85C_1v32 temp=-40.0
row crossing_compression, met on the schematic: 1.0068 (at most 1.05) at ff_85C_1v32 temp=-40.0
row crossing_wdac_compliance, met on the schematic: 0.385996 % (at most 2) at ff_85C_1v32 temp=-40.0
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, slicer_trim, sg13g2_buf_1 and 1 more; runs in build/crossings/fast_cold/spec
```

## passives_wcs_ff

`signoff sim benches/crossings.toml range --corner ff_85C_1v32 --at rsh_rppd=286 --at cap_carea=1.65e-15 --samples 0 -j 1`, exit status 0.

```
range ff_85C_1v32 cap_carea=1.65e-15 rsh_rppd=286.0: vdn=-0.048..0.04787, tcn=0..63, xflag=0, railed=0, vrs=0.28815, ibg=8.9953e-06, v31=-0.00074543, v33=0.0022975, low_mv=-47.995, high_mv=47.875, cover_mv=47.875, step_31_32_mv=1.43, centre_step_mv=1.535, step_lo_mv=1.49, step_hi_mv=1.39, dc_step_mv=1.5215, step_ratio=1.0089, compression=0.97068, code_lo=9, code_hi=54, rsh_kit=286, rsh_sim=287.45, ibias_ua=8.9953, cap_carea=1.65e-15
row trim_range_low, met on the schematic: -47.995 mV (at most -40) at ff_85C_1v32 cap_carea=1.65e-15 rsh_rppd=286.0
row trim_range_high, met on the schematic: 47.875 mV (at least 40) at ff_85C_1v32 cap_carea=1.65e-15 rsh_rppd=286.0
row crossing_centre_step, met on the schematic: 1.535 mV (at least 1.33, at most 1.6) at ff_85C_1v32 cap_carea=1.65e-15 rsh_rppd=286.0
row crossing_step_ratio, met on the schematic: 1.0089 (at least 0.95, at most 1.05) at ff_85C_1v32 cap_carea=1.65e-15 rsh_rppd=286.0
row crossing_compression, met on the schematic: 0.970684 (at most 1.05) at ff_85C_1v32 cap_carea=1.65e-15 rsh_rppd=286.0
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, slicer_trim, sg13g2_buf_1; runs in build/crossings/passives_wcs_ff/spec
```

## passives_bcs_ss

`signoff sim benches/crossings.toml range --corner ss_m40C_1v08 --at rsh_rppd=234 --at cap_carea=1.35e-15 --samples 0 -j 1`, exit status 0.

```
range ss_m40C_1v08 cap_carea=1.35e-15 rsh_rppd=234.0: vdn=-0.0434..0.04407, tcn=0..63, xflag=0, railed=0, vrs=0.23113, ibg=1.1215e-05, v31=-0.00063815, v33=0.0020457, low_mv=-43.395, high_mv=44.075, cover_mv=43.395, step_31_32_mv=1.47, centre_step_mv=1.405, step_lo_mv=1.44, step_hi_mv=1.38, dc_step_mv=1.3419, step_ratio=1.047, compression=1.0249, code_lo=7, code_hi=56, rsh_kit=234, rsh_sim=230.43, ibias_ua=11.215, cap_carea=1.35e-15
row trim_range_low, met on the schematic: -43.395 mV (at most -40) at ss_m40C_1v08 cap_carea=1.35e-15 rsh_rppd=234.0
row trim_range_high, met on the schematic: 44.075 mV (at least 40) at ss_m40C_1v08 cap_carea=1.35e-15 rsh_rppd=234.0
row crossing_centre_step, met on the schematic: 1.405 mV (at least 1.33, at most 1.6) at ss_m40C_1v08 cap_carea=1.35e-15 rsh_rppd=234.0
row crossing_step_ratio, met on the schematic: 1.047 (at least 0.95, at most 1.05) at ss_m40C_1v08 cap_carea=1.35e-15 rsh_rppd=234.0
row crossing_compression, met on the schematic: 1.02491 (at most 1.05) at ss_m40C_1v08 cap_carea=1.35e-15 rsh_rppd=234.0
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, slicer_trim, sg13g2_buf_1; runs in build/crossings/passives_bcs_ss/spec
```
