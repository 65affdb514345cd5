# Crossings

Written by `make crossings` (2026-12-24): `signoff sim crossings/crossings.toml BENCH --corner CORNER --samples 0`
for each block's shortest bench at each corner below, with the sign-off configuration's cells,
layouts and rows. Figures are from the schematic, or the extracted netlist where a cell is drawn.
The operating point column says how ngspice reached the bench's first DC point.

| Corner | Block | Bench | Operating point | Rows |
|---|---|---|---|---|
| ss_cold_hv | biasgen | `biasgen_start` | direct | every row met |
| ss_cold_hv | biasmir | `biasmir_match` | gmin stepping | every row met |
| ss_cold_hv | midbuf | `midbuf_zout` | gmin stepping | every row met |
| ss_cold_hv | swbank | `swbank_switch` | direct | sw_goff, not measured: goff_us is 0.00017055 against at most 1 uS, so it seems not to be printed in uS; if it is right, give the [[bench]] as_printed = ["goff_us"] |
| ss_cold_hv | iccii | `iccii_z` | gmin stepping | every row met |
| ss_cold_hv | filter | `ac` | gmin stepping | off_g_c1, not measured: off_c1_us is 1.3626e-06 against at most 1 uS, so it seems not to be printed in uS; if it is right, give the [[bench]] as_printed = ["off_c1_us"]; off_g_c2, not measured: off_c2_us is 1.3627e-06 against at most 1 uS, so it seems not to be printed in uS; if it is right, give the [[bench]] as_printed = ["off_c2_us"]; divider_dc, not measured: divider_dc_mv is 0.0079372 against at most 1 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["divider_dc_mv"] |
| ff_hot_lv | biasgen | `biasgen_start` | direct | every row met |
| ff_hot_lv | biasmir | `biasmir_match` | direct | every row met |
| ff_hot_lv | midbuf | `midbuf_zout` | gmin stepping | mid_noise, missed on the schematic: 8.16132 nV/rtHz (at most 8) at ff_hot_lv |
| ff_hot_lv | swbank | `swbank_switch` | direct | every row met |
| ff_hot_lv | iccii | `iccii_z` | gmin stepping | every row met |
| ff_hot_lv | filter | `ac` | gmin stepping | divider_dc, not measured: divider_dc_mv is 0.013943 against at most 1 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["divider_dc_mv"] |
| ff_wcs_cold | biasgen | `biasgen_start` | direct | every row met |
| ff_wcs_cold | biasmir | `biasmir_match` | gmin stepping | every row met |
| ff_wcs_cold | midbuf | `midbuf_zout` | gmin stepping | every row met |
| ff_wcs_cold | swbank | `swbank_switch` | direct | every row met |
| ff_wcs_cold | iccii | `iccii_z` | gmin stepping | every row met |
| ff_wcs_cold | filter | `ac` | gmin stepping | divider_dc, not measured: divider_dc_mv is 0.0011469 against at most 1 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["divider_dc_mv"] |
| ff_wcs_hot | biasgen | `biasgen_start` | direct | every row met |
| ff_wcs_hot | biasmir | `biasmir_match` | direct | every row met |
| ff_wcs_hot | midbuf | `midbuf_zout` | gmin stepping | mid_noise, missed on the schematic: 8.36207 nV/rtHz (at most 8) at ff_wcs_hot |
| ff_wcs_hot | swbank | `swbank_switch` | direct | every row met |
| ff_wcs_hot | iccii | `iccii_z` | gmin stepping | every row met |
| ff_wcs_hot | filter | `ac` | gmin stepping | divider_dc, not measured: divider_dc_mv is 0.015784 against at most 1 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["divider_dc_mv"] |
| ss_bcs_cold | biasgen | `biasgen_start` | direct | every row met |
| ss_bcs_cold | biasmir | `biasmir_match` | gmin stepping | every row met |
| ss_bcs_cold | midbuf | `midbuf_zout` | gmin stepping | every row met |
| ss_bcs_cold | swbank | `swbank_switch` | direct | sw_goff, not measured: goff_us is 0.00025276 against at most 1 uS, so it seems not to be printed in uS; if it is right, give the [[bench]] as_printed = ["goff_us"] |
| ss_bcs_cold | iccii | `iccii_z` | gmin stepping | every row met |
| ss_bcs_cold | filter | `ac` | gmin stepping | q_hi, missed on the schematic: 6.40094 (at least 3.75, at most 6.25) at ss_bcs_cold; q_hi_10pct, missed on the schematic: 6.40094 (at least 4.5, at most 5.5) at ss_bcs_cold; gain_hi, missed on the schematic: 3.06103 dB (at least -2, at most 2) at ss_bcs_cold; off_g_c1, not measured: off_c1_us is 1.3626e-06 against at most 1 uS, so it seems not to be printed in uS; if it is right, give the [[bench]] as_printed = ["off_c1_us"]; off_g_c2, not measured: off_c2_us is 1.3627e-06 against at most 1 uS, so it seems not to be printed in uS; if it is right, give the [[bench]] as_printed = ["off_c2_us"]; divider_dc, not measured: divider_dc_mv is 0.0073279 against at most 1 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["divider_dc_mv"] |
| ss_bcs_hot | biasgen | `biasgen_start` | direct | every row met |
| ss_bcs_hot | biasmir | `biasmir_match` | gmin stepping | mir_match, missed on the schematic: 3.10947 % (at most 3) at ss_bcs_hot |
| ss_bcs_hot | midbuf | `midbuf_zout` | gmin stepping | mid_noise, missed on the schematic: 8.53884 nV/rtHz (at most 8) at ss_bcs_hot |
| ss_bcs_hot | swbank | `swbank_switch` | direct | every row met |
| ss_bcs_hot | iccii | `iccii_z` | gmin stepping | iccii_z_gain, missed on the schematic: 0.963459 (at least 0.97, at most 1.03) at ss_bcs_hot |
| ss_bcs_hot | filter | `ac` | gmin stepping | divider_dc, not measured: divider_dc_mv is 0.0058944 against at most 1 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["divider_dc_mv"] |
| ss_cold_hv | filter | `ac` with mixer_r=100k,mixer_c=0.5p | gmin stepping | did not run: plate_c1_v=2.6641e-11, plate_c2_v=2.6641e-11, divider_dc_mv=0.0070138, off_c1_us=1.3627e-06, off_c2_us=1.3627e-06, f0_hi |
| ss_cold_hv | filter | `ac` with mixer_r=1meg,mixer_c=0.1p | gmin stepping | did not run: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. |
