# rolux crossings

Each block's shortest bench, run once outside CI at the crossings that the specification's ranges
allow beyond the locked corners: `make crossings` (configuration `signoff/crossings/rolux_crossings.toml`,
`signoff sim ... --corner NAME --samples 0`), on the circuits of commit 1ad4c7a (later commits up to
the README's change only documents, time limits and the pending list), 2026-12-24, 06:57 to 07:40 UTC.
The drawn core (ota1, int1_sc) is simulated extracted; every other block from its schematic. The
verdict column is signoff's own word for each row; the figure is its worst value at that crossing.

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
| clkgen_tran | x_ss_hv_cold | clkgen_gap | 7.268 ns (at least 5) | met |
| clkgen_tran | x_ss_hv_cold | clkgen_gap_max | 7.336 ns (at most 10) | met |
| clkgen_tran | x_ff_lv_hot | clkgen_gap | 6.693 ns (at least 5) | met |
| clkgen_tran | x_ff_lv_hot | clkgen_gap_max | 6.759 ns (at most 10) | met |
| clkgen_tran | x_tt_rhigh_clow | clkgen_gap | 7.736 ns (at least 5) | met |
| clkgen_tran | x_tt_rhigh_clow | clkgen_gap_max | 7.81 ns (at most 10) | met |
| clkgen_tran | x_tt_rlow_chigh | clkgen_gap | 6.184 ns (at least 5) | met |
| clkgen_tran | x_tt_rlow_chigh | clkgen_gap_max | 6.268 ns (at most 10) | met |
| clkgen_tran | x_ss_rclow | clkgen_gap | 6.867 ns (at least 5) | met |
| clkgen_tran | x_ss_rclow | clkgen_gap_max | 6.964 ns (at most 10) | met |
| clkgen_tran | x_ff_rchigh | clkgen_gap | 7.452 ns (at least 5) | met |
| clkgen_tran | x_ff_rchigh | clkgen_gap_max | 7.493 ns (at most 10) | met |
| comparator_tran | x_ss_hv_cold | comparator_pos | 1 (at least 1) | met |
| comparator_tran | x_ss_hv_cold | comparator_neg | 0 (at most 0) | met |
| comparator_tran | x_ss_hv_cold | comparator_reset | 0 (at most 0) | met |
| comparator_tran | x_ss_hv_cold | comparator_decision | 2.369 ns (at most 10) | met |
| comparator_tran | x_ss_hv_cold | comparator_first_bit | 1 (at least 1) | met |
| comparator_tran | x_ff_lv_hot | comparator_pos | 1 (at least 1) | met |
| comparator_tran | x_ff_lv_hot | comparator_neg | 0 (at most 0) | met |
| comparator_tran | x_ff_lv_hot | comparator_reset | 0 (at most 0) | met |
| comparator_tran | x_ff_lv_hot | comparator_decision | 1.883 ns (at most 10) | met |
| comparator_tran | x_ff_lv_hot | comparator_first_bit | 1 (at least 1) | met |
| comparator_tran | x_tt_rhigh_clow | comparator_pos | 1 (at least 1) | met |
| comparator_tran | x_tt_rhigh_clow | comparator_neg | 0 (at most 0) | met |
| comparator_tran | x_tt_rhigh_clow | comparator_reset | 0 (at most 0) | met |
| comparator_tran | x_tt_rhigh_clow | comparator_decision | 2.061 ns (at most 10) | met |
| comparator_tran | x_tt_rhigh_clow | comparator_first_bit | 1 (at least 1) | met |
| comparator_tran | x_tt_rlow_chigh | comparator_pos | 1 (at least 1) | met |
| comparator_tran | x_tt_rlow_chigh | comparator_neg | 0 (at most 0) | met |
| comparator_tran | x_tt_rlow_chigh | comparator_reset | 0 (at most 0) | met |
| comparator_tran | x_tt_rlow_chigh | comparator_decision | 2.07 ns (at most 10) | met |
| comparator_tran | x_tt_rlow_chigh | comparator_first_bit | 1 (at least 1) | met |
| comparator_tran | x_ss_rclow | comparator_pos | 1 (at least 1) | met |
| comparator_tran | x_ss_rclow | comparator_neg | 0 (at most 0) | met |
| comparator_tran | x_ss_rclow | comparator_reset | 0 (at most 0) | met |
| comparator_tran | x_ss_rclow | comparator_decision | 3.103 ns (at most 10) | met |
| comparator_tran | x_ss_rclow | comparator_first_bit | 1 (at least 1) | met |
| comparator_tran | x_ff_rchigh | comparator_pos | 1 (at least 1) | met |
| comparator_tran | x_ff_rchigh | comparator_neg | 0 (at most 0) | met |
| comparator_tran | x_ff_rchigh | comparator_reset | 0 (at most 0) | met |
| comparator_tran | x_ff_rchigh | comparator_decision | 1.651 ns (at most 10) | met |
| comparator_tran | x_ff_rchigh | comparator_first_bit | 1 (at least 1) | met |
| int_sign | x_ss_hv_cold | int1_step | -0.12218 % of DAC step (at least -1, at most 1) | met |
| int_sign | x_ss_hv_cold | int2_step | -0.19796 % of DAC step (at least -1, at most 1) | met |
| int_sign | x_ff_lv_hot | int1_step | -0.131589 % of DAC step (at least -1, at most 1) | met |
| int_sign | x_ff_lv_hot | int2_step | 0.0961238 % of DAC step (at least -1, at most 1) | met |
| int_sign | x_tt_rhigh_clow | int1_step | -0.142199 % of DAC step (at least -1, at most 1) | met |
| int_sign | x_tt_rhigh_clow | int2_step | -0.18938 % of DAC step (at least -1, at most 1) | met |
| int_sign | x_tt_rlow_chigh | int1_step | -0.123188 % of DAC step (at least -1, at most 1) | met |
| int_sign | x_tt_rlow_chigh | int2_step | -0.163447 % of DAC step (at least -1, at most 1) | met |
| int_sign | x_ss_rclow | int1_step | 0.163658 % of DAC step (at least -1, at most 1) | met |
| int_sign | x_ss_rclow | int2_step | -0.212625 % of DAC step (at least -1, at most 1) | met |
| int_sign | x_ff_rchigh | int1_step | -0.106433 % of DAC step (at least -1, at most 1) | met |
| int_sign | x_ff_rchigh | int2_step | -0.240382 % of DAC step (at least -1, at most 1) | met |
| ota1_ac | x_ss_hv_cold | ota1_dc_gain | 71.53059 dB (at least 60) | met |
| ota1_ac | x_ss_hv_cold | ota1_phase_margin | 84.55604 deg (at least 60) | met |
| ota1_ac | x_ff_lv_hot | ota1_dc_gain | 70.65123 dB (at least 60) | met |
| ota1_ac | x_ff_lv_hot | ota1_phase_margin | 84.15448 deg (at least 60) | met |
| ota1_ac | x_tt_rhigh_clow | ota1_dc_gain | 66.79341 dB (at least 60) | met |
| ota1_ac | x_tt_rhigh_clow | ota1_phase_margin | 82.48671 deg (at least 60) | met |
| ota1_ac | x_tt_rlow_chigh | ota1_dc_gain | 73.2474 dB (at least 60) | met |
| ota1_ac | x_tt_rlow_chigh | ota1_phase_margin | 86.53572 deg (at least 60) | met |
| ota1_ac | x_ss_rclow | ota1_dc_gain | 70.98673 dB (at least 60) | met |
| ota1_ac | x_ss_rclow | ota1_phase_margin | 91.11302 deg (at least 60) | met |
| ota1_ac | x_ff_rchigh | ota1_dc_gain | 61.9202 dB (at least 60) | met |
| ota1_ac | x_ff_rchigh | ota1_phase_margin | 79.6573 deg (at least 60) | met |
| ota2_ac | x_ss_hv_cold | ota2_phase_margin | 90.53461 deg (at least 60) | met |
| ota2_ac | x_ff_lv_hot | ota2_phase_margin | 89.67252 deg (at least 60) | met |
| ota2_ac | x_tt_rhigh_clow | ota2_phase_margin | 89.71325 deg (at least 60) | met |
| ota2_ac | x_tt_rlow_chigh | ota2_phase_margin | 90.41437 deg (at least 60) | met |
| ota2_ac | x_ss_rclow | ota2_phase_margin | 98.84003 deg (at least 60) | met |
| ota2_ac | x_ff_rchigh | ota2_phase_margin | 89.53011 deg (at least 60) | met |
| tia_ac | x_ss_hv_cold | tia_phase_margin | 63.8845 deg (at least 55) | met |
| tia_ac | x_ss_hv_cold | tia_bandwidth | 270.4519 kHz (at least 200) | met |
| tia_ac | x_ff_lv_hot | tia_phase_margin | 55.5135 deg (at least 55) | met |
| tia_ac | x_ff_lv_hot | tia_bandwidth | 409.947 kHz (at least 200) | met |
| tia_ac | x_tt_rhigh_clow | tia_phase_margin | 62.6707 deg (at least 55) | met |
| tia_ac | x_tt_rhigh_clow | tia_bandwidth | 346.4509 kHz (at least 200) | met |
| tia_ac | x_tt_rlow_chigh | tia_phase_margin | 57.616 deg (at least 55) | met |
| tia_ac | x_tt_rlow_chigh | tia_bandwidth | 324.0832 kHz (at least 200) | met |
| tia_ac | x_ss_rclow | tia_phase_margin | 57.8838 deg (at least 55) | met |
| tia_ac | x_ss_rclow | tia_bandwidth | 411.8663 kHz (at least 200) | met |
| tia_ac | x_ff_rchigh | tia_phase_margin | 64.8914 deg (at least 55) | met |
| tia_ac | x_ff_rchigh | tia_bandwidth | 269.1689 kHz (at least 200) | met |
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
