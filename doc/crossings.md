# Crossings of the corners

Written by `make crossings` on the schematic. Each section is one `signoff sim` command on benches/crossings.toml (the range and wdac benches with the centre step, step ratio, compression and compliance rows, and the trim range rows of the specification), its exit status and all that it printed, failures included. The range bench holds the slicer, its trim DAC, trim_ref and the bias tree, and the wdac bench the weight DAC. The passives crossings run the range bench alone, since the weight DAC has no rppd or MIM; the range bench prints the sheet resistance and MIM capacitance per area that it simulated.

## slow_cold_1v32

`signoff sim benches/crossings.toml range wdac --corner ss_m40C_1v08 --at vdd=1.32 --at dvdd=1.32 --samples 0 -j 2`, exit status 0.

```
range ss_m40C_1v08 dvdd=1.32 vdd=1.32: vdn=-0.04522..0.04524, tcn=0..63, xflag=0, railed=0, vrs=0.28232, ibg=9.181e-06, v31=-0.00069134, v33=0.0021327, low_mv=-45.215, high_mv=45.245, cover_mv=45.215, step_31_32_mv=1.48, centre_step_mv=1.44, step_lo_mv=1.42, step_hi_mv=1.47, dc_step_mv=1.412, step_ratio=1.0198, compression=1.0208, code_lo=8, code_hi=55, rsh_kit=286, rsh_sim=281.62, ibias_ua=9.181, cap_carea=1.65e-15
wdac ss_m40C_1v08 dvdd=1.32 vdd=1.32: full_scale_ua=18.544, fs_low_ua=18.494, fs_high_ua=18.557, compliance_pct=0.2699, dnl_lsb=0.0001, inl_lsb=0.001, min_step_lsb=1
row trim_range_low, met on the schematic: -45.215 mV (at most -40) at ss_m40C_1v08 dvdd=1.32 vdd=1.32
row trim_range_high, met on the schematic: 45.245 mV (at least 40) at ss_m40C_1v08 dvdd=1.32 vdd=1.32
row crossing_centre_step, met on the schematic: 1.44 mV (at least 1.33, at most 1.6) at ss_m40C_1v08 dvdd=1.32 vdd=1.32
row crossing_step_ratio, met on the schematic: 1.01981 (at least 0.95, at most 1.05) at ss_m40C_1v08 dvdd=1.32 vdd=1.32
row crossing_compression, met on the schematic: 1.02083 (at most 1.05) at ss_m40C_1v08 dvdd=1.32 vdd=1.32
row crossing_wdac_compliance, met on the schematic: 0.269897 % (at most 2) at ss_m40C_1v08 dvdd=1.32 vdd=1.32
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, slicer_trim, sg13g2_buf_1 and 1 more; runs in build/crossings/slow_cold_1v32/spec
```

## slow_hot

`signoff sim benches/crossings.toml range wdac --corner ss_m40C_1v08 --at temp=85 --samples 0 -j 2`, exit status 0.

```
range ss_m40C_1v08 temp=85.0: vdn=-0.04636..0.04639, tcn=0..63, xflag=0, railed=0, vrs=0.28815, ibg=8.9953e-06, v31=-0.00071322, v33=0.002221, low_mv=-46.355, high_mv=46.395, cover_mv=46.355, step_31_32_mv=1.53, centre_step_mv=1.495, step_lo_mv=1.46, step_hi_mv=1.51, dc_step_mv=1.4671, step_ratio=1.019, compression=1.01, code_lo=8, code_hi=55, rsh_kit=286, rsh_sim=287.45, ibias_ua=8.9953, cap_carea=1.65e-15
wdac ss_m40C_1v08 temp=85.0: full_scale_ua=18.014, fs_low_ua=17.992, fs_high_ua=18.044, compliance_pct=0.16707, dnl_lsb=0.0003, inl_lsb=0.0027, min_step_lsb=0.9999
row trim_range_low, met on the schematic: -46.355 mV (at most -40) at ss_m40C_1v08 temp=85.0
row trim_range_high, met on the schematic: 46.395 mV (at least 40) at ss_m40C_1v08 temp=85.0
row crossing_centre_step, met on the schematic: 1.495 mV (at least 1.33, at most 1.6) at ss_m40C_1v08 temp=85.0
row crossing_step_ratio, met on the schematic: 1.01901 (at least 0.95, at most 1.05) at ss_m40C_1v08 temp=85.0
row crossing_compression, met on the schematic: 1.01003 (at most 1.05) at ss_m40C_1v08 temp=85.0
row crossing_wdac_compliance, met on the schematic: 0.167074 % (at most 2) at ss_m40C_1v08 temp=85.0
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, slicer_trim, sg13g2_buf_1 and 1 more; runs in build/crossings/slow_hot/spec
```

## fast_hot_1v08

`signoff sim benches/crossings.toml range wdac --corner ff_85C_1v32 --at vdd=1.08 --at dvdd=1.08 --samples 0 -j 2`, exit status 0.

```
range ff_85C_1v32 dvdd=1.08 vdd=1.08: vdn=-0.04684..0.04691, tcn=0..63, xflag=0, railed=0, vrs=0.23588, ibg=1.0989e-05, v31=-0.00072676, v33=0.0022684, low_mv=-46.835, high_mv=46.915, cover_mv=46.835, step_31_32_mv=1.56, centre_step_mv=1.525, step_lo_mv=1.45, step_hi_mv=1.48, dc_step_mv=1.4976, step_ratio=1.0183, compression=0.97049, code_lo=9, code_hi=54, rsh_kit=234, rsh_sim=235.18, ibias_ua=10.989, cap_carea=1.35e-15
wdac ff_85C_1v32 dvdd=1.08 vdd=1.08: full_scale_ua=22.111, fs_low_ua=22.061, fs_high_ua=22.15, compliance_pct=0.22528, dnl_lsb=0.0002, inl_lsb=0.0017, min_step_lsb=0.9998
row trim_range_low, met on the schematic: -46.835 mV (at most -40) at ff_85C_1v32 dvdd=1.08 vdd=1.08
row trim_range_high, met on the schematic: 46.915 mV (at least 40) at ff_85C_1v32 dvdd=1.08 vdd=1.08
row crossing_centre_step, met on the schematic: 1.525 mV (at least 1.33, at most 1.6) at ff_85C_1v32 dvdd=1.08 vdd=1.08
row crossing_step_ratio, met on the schematic: 1.01829 (at least 0.95, at most 1.05) at ff_85C_1v32 dvdd=1.08 vdd=1.08
row crossing_compression, met on the schematic: 0.970492 (at most 1.05) at ff_85C_1v32 dvdd=1.08 vdd=1.08
row crossing_wdac_compliance, met on the schematic: 0.225276 % (at most 2) at ff_85C_1v32 dvdd=1.08 vdd=1.08
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, slicer_trim, sg13g2_buf_1 and 1 more; runs in build/crossings/fast_hot_1v08/spec
```

## fast_cold

`signoff sim benches/crossings.toml range wdac --corner ff_85C_1v32 --at temp=-40 --samples 0 -j 2`, exit status 0.

```
range ff_85C_1v32 temp=-40.0: vdn=-0.04658..0.04661, tcn=0..63, xflag=0, railed=0, vrs=0.23113, ibg=1.1215e-05, v31=-0.00071849, v33=0.0022074, low_mv=-46.575, high_mv=46.615, cover_mv=46.575, step_31_32_mv=1.55, centre_step_mv=1.5, step_lo_mv=1.48, step_hi_mv=1.48, dc_step_mv=1.463, step_ratio=1.0253, compression=0.98667, code_lo=9, code_hi=54, rsh_kit=234, rsh_sim=230.43, ibias_ua=11.215, cap_carea=1.35e-15
wdac ff_85C_1v32 temp=-40.0: full_scale_ua=22.695, fs_low_ua=22.607, fs_high_ua=22.715, compliance_pct=0.386, dnl_lsb=0.0001, inl_lsb=0.001, min_step_lsb=0.9999
row trim_range_low, met on the schematic: -46.575 mV (at most -40) at ff_85C_1v32 temp=-40.0
row trim_range_high, met on the schematic: 46.615 mV (at least 40) at ff_85C_1v32 temp=-40.0
row crossing_centre_step, met on the schematic: 1.5 mV (at least 1.33, at most 1.6) at ff_85C_1v32 temp=-40.0
row crossing_step_ratio, met on the schematic: 1.02532 (at least 0.95, at most 1.05) at ff_85C_1v32 temp=-40.0
row crossing_compression, met on the schematic: 0.986667 (at most 1.05) at ff_85C_1v32 temp=-40.0
row crossing_wdac_compliance, met on the schematic: 0.385996 % (at most 2) at ff_85C_1v32 temp=-40.0
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, slicer_trim, sg13g2_buf_1 and 1 more; runs in build/crossings/fast_cold/spec
```

## passives_wcs_ff

`signoff sim benches/crossings.toml range --corner ff_85C_1v32 --at rsh_rppd=286 --at cap_carea=1.65e-15 --samples 0 -j 2`, exit status 0.

```
range ff_85C_1v32 cap_carea=1.65e-15 rsh_rppd=286.0: vdn=-0.04726..0.04733, tcn=0..63, xflag=0, railed=0, vrs=0.28815, ibg=8.9953e-06, v31=-0.00074547, v33=0.0022974, low_mv=-47.255, high_mv=47.335, cover_mv=47.255, step_31_32_mv=1.58, centre_step_mv=1.545, step_lo_mv=1.48, step_hi_mv=1.49, dc_step_mv=1.5214, step_ratio=1.0155, compression=0.9644, code_lo=9, code_hi=54, rsh_kit=286, rsh_sim=287.45, ibias_ua=8.9953, cap_carea=1.65e-15
row trim_range_low, met on the schematic: -47.255 mV (at most -40) at ff_85C_1v32 cap_carea=1.65e-15 rsh_rppd=286.0
row trim_range_high, met on the schematic: 47.335 mV (at least 40) at ff_85C_1v32 cap_carea=1.65e-15 rsh_rppd=286.0
row crossing_centre_step, met on the schematic: 1.545 mV (at least 1.33, at most 1.6) at ff_85C_1v32 cap_carea=1.65e-15 rsh_rppd=286.0
row crossing_step_ratio, met on the schematic: 1.01549 (at least 0.95, at most 1.05) at ff_85C_1v32 cap_carea=1.65e-15 rsh_rppd=286.0
row crossing_compression, met on the schematic: 0.964401 (at most 1.05) at ff_85C_1v32 cap_carea=1.65e-15 rsh_rppd=286.0
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, slicer_trim, sg13g2_buf_1; runs in build/crossings/passives_wcs_ff/spec
```

## passives_bcs_ss

`signoff sim benches/crossings.toml range --corner ss_m40C_1v08 --at rsh_rppd=234 --at cap_carea=1.35e-15 --samples 0 -j 2`, exit status 0.

```
range ss_m40C_1v08 cap_carea=1.35e-15 rsh_rppd=234.0: vdn=-0.04392..0.04394, tcn=0..63, xflag=0, railed=0, vrs=0.23113, ibg=1.1215e-05, v31=-0.00063817, v33=0.0020456, low_mv=-43.915, high_mv=43.945, cover_mv=43.915, step_31_32_mv=1.41, centre_step_mv=1.385, step_lo_mv=1.43, step_hi_mv=1.39, dc_step_mv=1.3419, step_ratio=1.0321, compression=1.0325, code_lo=7, code_hi=56, rsh_kit=234, rsh_sim=230.43, ibias_ua=11.215, cap_carea=1.35e-15
row trim_range_low, met on the schematic: -43.915 mV (at most -40) at ss_m40C_1v08 cap_carea=1.35e-15 rsh_rppd=234.0
row trim_range_high, met on the schematic: 43.945 mV (at least 40) at ss_m40C_1v08 cap_carea=1.35e-15 rsh_rppd=234.0
row crossing_centre_step, met on the schematic: 1.385 mV (at least 1.33, at most 1.6) at ss_m40C_1v08 cap_carea=1.35e-15 rsh_rppd=234.0
row crossing_step_ratio, met on the schematic: 1.03213 (at least 0.95, at most 1.05) at ss_m40C_1v08 cap_carea=1.35e-15 rsh_rppd=234.0
row crossing_compression, met on the schematic: 1.03249 (at most 1.05) at ss_m40C_1v08 cap_carea=1.35e-15 rsh_rppd=234.0
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, slicer_trim, sg13g2_buf_1; runs in build/crossings/passives_bcs_ss/spec
```
