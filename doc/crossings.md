# Crossed corners

Each block's shortest bench once outside the five locked corners (the specification's corner
rule), on the schematic; made by `make crossings` (tools/crossings.py) at commit 901e402.
Reference: the same bench at its locked corner (ss_cold or ff_hot). A figure that is
missing means the bench did not print it there.

## segment_tb: one segment: searches, levels at SAE, kick, reset

| figure | ss_cold | ff_hot | ss 1.08 V 85 C | ff 1.08 V 85 C | ss, R and C bcs | ff, R and C wcs |
|---|---|---|---|---|---|---|
| decisions_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| t_sense_ps | 538.5 | 220.4 | 533.2 | 320.8 | 513.5 | 229.9 |
| t_en_to_out_ps | 872 | 334.6 | 836.1 | 489.7 | 841 | 346.8 |
| sep_vdd | 0.1835 | 0.1643 | 0.1775 | 0.1701 | 0.1894 | 0.1597 |
| sep_over_rule_mv | 24.26 | 45.45 | 24.73 | 13.64 | 23.24 | 42.32 |
| v0_match_vdd | 0.3323 | 0.3488 | 0.335 | 0.3469 | 0.3316 | 0.3506 |
| kick_residue_mv | 4.781 | 3.541 | 1.277 | 2.82 | 8.434 | -2.012 |
| headroom_mv | 195.8 | 507.5 | 262.4 | 361.1 | 196.8 | 504.9 |
| reset_ok | 1 | 1 | 1 | 1 | 1 | 1 |

## latch_tb: the word latch alone: offset and delay against input

| figure | ss_cold | ff_hot | ss 1.08 V 85 C | ff 1.08 V 85 C | ss, R and C bcs | ff, R and C wcs |
|---|---|---|---|---|---|---|
| latch_offset_mv | -17.7 | -21.04 | -17.68 | -19.53 | -20.59 | -17.37 |
| t_latch_20mv_ps | 381 | 132.9 | 349.2 | 201.5 | 375 | 136.1 |
| t_latch_50mv_ps | 366.4 | 120.8 | 322.8 | 178.3 | 361.1 | 123.4 |
| latch_cin_ff | 3.789 | 3.89 | 3.744 | 3.915 | 3.789 | 3.89 |

## preselect_tb: pre-select, key drivers and search timing

| figure | ss_cold | ff_hot | ss 1.08 V 85 C | ff 1.08 V 85 C | ss, R and C bcs | ff, R and C wcs |
|---|---|---|---|---|---|---|
| search_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| meas_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| t_sle_to_en0_ps | 675.4 | 272.8 | 638.3 | 392.5 | 667.7 | 276.1 |
| en0_sl_margin_ps | 318.8 | 149.1 | 314 | 207.5 | 314.8 | 151.2 |
| eval_margin_ps | 182.8 | 92.06 | 142.1 | 126.6 | 181.9 | 92.55 |

## ref4_tb: ref4 into the bank's hold caps

| figure | ss_cold | ff_hot | ss 1.08 V 85 C | ff 1.08 V 85 C | ss, R and C bcs | ff, R and C wcs |
|---|---|---|---|---|---|---|
| i_string_ua | 136.6 | 196.9 | 137.3 | 161.1 | 159.6 | 167.9 |
| lsb_mv | 10.77 | 13.19 | 10.77 | 10.79 | 10.78 | 13.17 |
| tau_ns | 7.943 | 6.004 | 7.948 | 6.232 | 6.585 | 7.472 |
| err_12to11_mv | 0.1817 | 0.1239 | 0.1805 | 0.1522 | 0.2379 | 0.1237 |
