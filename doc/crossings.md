# rolux crossings

Each block's shortest bench, run once outside CI at the crossings that the specification's ranges
allow beyond the locked corners: `make crossings` (configuration `signoff/crossings/rolux_crossings.toml`,
`signoff sim ... --corner NAME --samples 0`), on the circuits of commit bf83cfe (later commits change
documents and the pending list's words only), 2026-12-24, 17:04 to 17:21 UTC. The drawn core (ota1,
int1_sc) is simulated extracted, with its parallel fingers merged as in the sign-off configuration;
every other block from its schematic. The verdict column is signoff's own word for each row; the
figure is its worst value at that crossing. The comparator_tran rows are from a later run of the same
command on the comparator with its 6 um2 input pair (design failures, comparator 1), working tree of
2026-12-25, 04:33 to 04:38 UTC.

| crossing | process | supply | temperature | resistors | capacitors |
|---|---|---|---|---|---|
| x_ss_hv_cold | ss | 1.98 V | 0 C | high | high |
| x_ff_lv_hot | ff | 1.62 V | 70 C | low | low |
| x_tt_rhigh_clow | tt | 1.8 V | 27 C | high | low |
| x_tt_rlow_chigh | tt | 1.8 V | 27 C | low | high |
| x_ss_rclow | ss | 1.62 V | 0 C | low | low |
| x_ff_rchigh | ff | 1.98 V | 0 C | high | high |

Result: every row of every bench met at every crossing; no block stopped working, so no crossing
was added as a row.

| bench | crossing | row | figure | verdict |
|---|---|---|---|---|
| bias_dc | x_ss_hv_cold | bias_sink_min | 4.995343 uA (at least 4.75) | met |
| bias_dc | x_ss_hv_cold | bias_sink_max | 5.116436 uA (at most 5.25) | met |
| bias_dc | x_ff_lv_hot | bias_sink_min | 4.979286 uA (at least 4.75) | met |
| bias_dc | x_ff_lv_hot | bias_sink_max | 5.094429 uA (at most 5.25) | met |
| bias_dc | x_tt_rhigh_clow | bias_sink_min | 4.989394 uA (at least 4.75) | met |
| bias_dc | x_tt_rhigh_clow | bias_sink_max | 5.106119 uA (at most 5.25) | met |
| bias_dc | x_tt_rlow_chigh | bias_sink_min | 4.989394 uA (at least 4.75) | met |
| bias_dc | x_tt_rlow_chigh | bias_sink_max | 5.106119 uA (at most 5.25) | met |
| bias_dc | x_ss_rclow | bias_sink_min | 4.977633 uA (at least 4.75) | met |
| bias_dc | x_ss_rclow | bias_sink_max | 5.098394 uA (at most 5.25) | met |
| bias_dc | x_ff_rchigh | bias_sink_min | 5.000848 uA (at least 4.75) | met |
| bias_dc | x_ff_rchigh | bias_sink_max | 5.122474 uA (at most 5.25) | met |
| clkgen_tran | x_ss_hv_cold | clkgen_gap | 7.239 ns (at least 5) | met |
| clkgen_tran | x_ss_hv_cold | clkgen_gap_max | 7.36 ns (at most 10) | met |
| clkgen_tran | x_ff_lv_hot | clkgen_gap | 6.666 ns (at least 5) | met |
| clkgen_tran | x_ff_lv_hot | clkgen_gap_max | 6.78 ns (at most 10) | met |
| clkgen_tran | x_tt_rhigh_clow | clkgen_gap | 7.705 ns (at least 5) | met |
| clkgen_tran | x_tt_rhigh_clow | clkgen_gap_max | 7.826 ns (at most 10) | met |
| clkgen_tran | x_tt_rlow_chigh | clkgen_gap | 6.158 ns (at least 5) | met |
| clkgen_tran | x_tt_rlow_chigh | clkgen_gap_max | 6.279 ns (at most 10) | met |
| clkgen_tran | x_ss_rclow | clkgen_gap | 6.821 ns (at least 5) | met |
| clkgen_tran | x_ss_rclow | clkgen_gap_max | 6.97 ns (at most 10) | met |
| clkgen_tran | x_ff_rchigh | clkgen_gap | 7.433 ns (at least 5) | met |
| clkgen_tran | x_ff_rchigh | clkgen_gap_max | 7.519 ns (at most 10) | met |
| comparator_tran | x_ss_hv_cold | comparator_pos | 1 (at least 1) | met |
| comparator_tran | x_ss_hv_cold | comparator_neg | 0 (at most 0) | met |
| comparator_tran | x_ss_hv_cold | comparator_reset | 0 (at most 0) | met |
| comparator_tran | x_ss_hv_cold | comparator_decision | 1.948 ns (at most 10) | met |
| comparator_tran | x_ss_hv_cold | comparator_first_bit | 1 (at least 1) | met |
| comparator_tran | x_ff_lv_hot | comparator_pos | 1 (at least 1) | met |
| comparator_tran | x_ff_lv_hot | comparator_neg | 0 (at most 0) | met |
| comparator_tran | x_ff_lv_hot | comparator_reset | 0 (at most 0) | met |
| comparator_tran | x_ff_lv_hot | comparator_decision | 1.733 ns (at most 10) | met |
| comparator_tran | x_ff_lv_hot | comparator_first_bit | 1 (at least 1) | met |
| comparator_tran | x_tt_rhigh_clow | comparator_pos | 1 (at least 1) | met |
| comparator_tran | x_tt_rhigh_clow | comparator_neg | 0 (at most 0) | met |
| comparator_tran | x_tt_rhigh_clow | comparator_reset | 0 (at most 0) | met |
| comparator_tran | x_tt_rhigh_clow | comparator_decision | 1.85 ns (at most 10) | met |
| comparator_tran | x_tt_rhigh_clow | comparator_first_bit | 1 (at least 1) | met |
| comparator_tran | x_tt_rlow_chigh | comparator_pos | 1 (at least 1) | met |
| comparator_tran | x_tt_rlow_chigh | comparator_neg | 0 (at most 0) | met |
| comparator_tran | x_tt_rlow_chigh | comparator_reset | 0 (at most 0) | met |
| comparator_tran | x_tt_rlow_chigh | comparator_decision | 1.817 ns (at most 10) | met |
| comparator_tran | x_tt_rlow_chigh | comparator_first_bit | 1 (at least 1) | met |
| comparator_tran | x_ss_rclow | comparator_pos | 1 (at least 1) | met |
| comparator_tran | x_ss_rclow | comparator_neg | 0 (at most 0) | met |
| comparator_tran | x_ss_rclow | comparator_reset | 0 (at most 0) | met |
| comparator_tran | x_ss_rclow | comparator_decision | 2.688 ns (at most 10) | met |
| comparator_tran | x_ss_rclow | comparator_first_bit | 1 (at least 1) | met |
| comparator_tran | x_ff_rchigh | comparator_pos | 1 (at least 1) | met |
| comparator_tran | x_ff_rchigh | comparator_neg | 0 (at most 0) | met |
| comparator_tran | x_ff_rchigh | comparator_reset | 0 (at most 0) | met |
| comparator_tran | x_ff_rchigh | comparator_decision | 1.377 ns (at most 10) | met |
| comparator_tran | x_ff_rchigh | comparator_first_bit | 1 (at least 1) | met |
| int_sign | x_ss_hv_cold | int1_step | -0.474268 % of DAC step (at least -1, at most 1) | met |
| int_sign | x_ss_hv_cold | int2_step | -0.170323 % of DAC step (at least -1, at most 1) | met |
| int_sign | x_ff_lv_hot | int1_step | -0.56529 % of DAC step (at least -1, at most 1) | met |
| int_sign | x_ff_lv_hot | int2_step | 0.0978759 % of DAC step (at least -1, at most 1) | met |
| int_sign | x_tt_rhigh_clow | int1_step | -0.612722 % of DAC step (at least -1, at most 1) | met |
| int_sign | x_tt_rhigh_clow | int2_step | -0.157554 % of DAC step (at least -1, at most 1) | met |
| int_sign | x_tt_rlow_chigh | int1_step | -0.43855 % of DAC step (at least -1, at most 1) | met |
| int_sign | x_tt_rlow_chigh | int2_step | -0.116429 % of DAC step (at least -1, at most 1) | met |
| int_sign | x_ss_rclow | int1_step | -0.532837 % of DAC step (at least -1, at most 1) | met |
| int_sign | x_ss_rclow | int2_step | -0.207428 % of DAC step (at least -1, at most 1) | met |
| int_sign | x_ff_rchigh | int1_step | -0.628661 % of DAC step (at least -1, at most 1) | met |
| int_sign | x_ff_rchigh | int2_step | -0.143562 % of DAC step (at least -1, at most 1) | met |
| ota1_ac | x_ss_hv_cold | ota1_dc_gain | 71.54193 dB (at least 60) | met |
| ota1_ac | x_ss_hv_cold | ota1_phase_margin | 84.54227 deg (at least 60) | met |
| ota1_ac | x_ff_lv_hot | ota1_dc_gain | 70.65123 dB (at least 60) | met |
| ota1_ac | x_ff_lv_hot | ota1_phase_margin | 84.12895 deg (at least 60) | met |
| ota1_ac | x_tt_rhigh_clow | ota1_dc_gain | 66.79336 dB (at least 60) | met |
| ota1_ac | x_tt_rhigh_clow | ota1_phase_margin | 82.43832 deg (at least 60) | met |
| ota1_ac | x_tt_rlow_chigh | ota1_dc_gain | 73.24726 dB (at least 60) | met |
| ota1_ac | x_tt_rlow_chigh | ota1_phase_margin | 86.5374 deg (at least 60) | met |
| ota1_ac | x_ss_rclow | ota1_dc_gain | 70.96962 dB (at least 60) | met |
| ota1_ac | x_ss_rclow | ota1_phase_margin | 91.22709 deg (at least 60) | met |
| ota1_ac | x_ff_rchigh | ota1_dc_gain | 61.92019 dB (at least 60) | met |
| ota1_ac | x_ff_rchigh | ota1_phase_margin | 79.5828 deg (at least 60) | met |
| ota2_ac | x_ss_hv_cold | ota2_phase_margin | 90.39794 deg (at least 60) | met |
| ota2_ac | x_ff_lv_hot | ota2_phase_margin | 89.54895 deg (at least 60) | met |
| ota2_ac | x_tt_rhigh_clow | ota2_phase_margin | 89.51014 deg (at least 60) | met |
| ota2_ac | x_tt_rlow_chigh | ota2_phase_margin | 90.27112 deg (at least 60) | met |
| ota2_ac | x_ss_rclow | ota2_phase_margin | 99.23885 deg (at least 60) | met |
| ota2_ac | x_ff_rchigh | ota2_phase_margin | 89.24867 deg (at least 60) | met |
| tia_ac | x_ss_hv_cold | tia_phase_margin | 63.8599 deg (at least 55) | met |
| tia_ac | x_ss_hv_cold | tia_bandwidth | 270.4562 kHz (at least 200) | met |
| tia_ac | x_ff_lv_hot | tia_phase_margin | 55.4856 deg (at least 55) | met |
| tia_ac | x_ff_lv_hot | tia_bandwidth | 409.9642 kHz (at least 200) | met |
| tia_ac | x_tt_rhigh_clow | tia_phase_margin | 62.6412 deg (at least 55) | met |
| tia_ac | x_tt_rhigh_clow | tia_bandwidth | 346.4595 kHz (at least 200) | met |
| tia_ac | x_tt_rlow_chigh | tia_phase_margin | 57.5925 deg (at least 55) | met |
| tia_ac | x_tt_rlow_chigh | tia_bandwidth | 324.0916 kHz (at least 200) | met |
| tia_ac | x_ss_rclow | tia_phase_margin | 57.8593 deg (at least 55) | met |
| tia_ac | x_ss_rclow | tia_bandwidth | 411.8797 kHz (at least 200) | met |
| tia_ac | x_ff_rchigh | tia_phase_margin | 64.8666 deg (at least 55) | met |
| tia_ac | x_ff_rchigh | tia_bandwidth | 269.1732 kHz (at least 200) | met |
| trimdac_dc | x_ss_hv_cold | trimdac_compliance | 0.031 nA (at most 3.125) | met |
| trimdac_dc | x_ss_hv_cold | trimdac_lsb | 6.234378 nA (at least 5.625, at most 6.875) | met |
| trimdac_dc | x_ff_lv_hot | trimdac_compliance | 0.049 nA (at most 3.125) | met |
| trimdac_dc | x_ff_lv_hot | trimdac_lsb | 5.978386 nA (at least 5.625, at most 6.875) | met |
| trimdac_dc | x_tt_rhigh_clow | trimdac_compliance | 0.041 nA (at most 3.125) | met |
| trimdac_dc | x_tt_rhigh_clow | trimdac_lsb | 6.131756 nA (at least 5.625, at most 6.875) | met |
| trimdac_dc | x_tt_rlow_chigh | trimdac_compliance | 0.041 nA (at most 3.125) | met |
| trimdac_dc | x_tt_rlow_chigh | trimdac_lsb | 6.131756 nA (at least 5.625, at most 6.875) | met |
| trimdac_dc | x_ss_rclow | trimdac_compliance | 0.045 nA (at most 3.125) | met |
| trimdac_dc | x_ss_rclow | trimdac_lsb | 6.209929 nA (at least 5.625, at most 6.875) | met |
| trimdac_dc | x_ff_rchigh | trimdac_compliance | 0.04 nA (at most 3.125) | met |
| trimdac_dc | x_ff_rchigh | trimdac_lsb | 6.234929 nA (at least 5.625, at most 6.875) | met |
