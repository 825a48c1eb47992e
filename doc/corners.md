# Crossed corners

Outside CI, every block's shortest bench was run once at the crossings that the specification's
ranges allow (1.62-1.98 V, 0-70 C; process against passives), with the configuration
`records/crossed.toml` (`make crossed`; it includes `signoff/sirdop.toml`, so the benches, cells and
the drawn LNA's merged extraction are those of the sign-off). The locked corners stay as they are.
Run: `signoff sim records/crossed.toml BENCH --corner C --samples 0 -j 1`, one run per bench and
corner, on the final cells (drawn LNA with its 200/0.5 input pair, extracted; schematic for the other
blocks); the DAC, buffer, boxcar and bias rows were run before the LNA's input pair went back from
400/1 to 200/0.5, which none of their benches depends on. The DAC figure is the nominal table's (the
30-sample DNL runs at tt only).

| corner | process | VDD | temp | res / cap |
|---|---|---|---|---|
| ss_0c_lo | ss | 1.62 V | 0 C | high / high (the locked ss_cold, run again) |
| ss_0c_hi | ss | 1.98 V | 0 C | high / high |
| ff_70c_lo | ff | 1.62 V | 70 C | low / low |
| ss_rc_lo | ss | 1.62 V | 70 C | low / low (slow devices, fast passives) |
| ff_rc_hi | ff | 1.98 V | 0 C | high / high (fast devices, slow passives) |
| sf | sf | 1.8 V | 27 C | nominal |
| fs | fs | 1.8 V | 27 C | nominal |

| bench, figure (row limit) | ss_0c_lo | ss_0c_hi | ff_70c_lo | ss_rc_lo | ff_rc_hi | sf | fs |
|---|---|---|---|---|---|---|---|
| lna_loop pm_deg (>= 50 deg) | 84.8 | 83.6 | 78.7 | 77.6 | 84.0 | 81.1 | 81.6 |
| lna_loop cm_overshoot_pct (printed) | 0 | 0.2 | 5.3 | 3.5 | 1.0 | 2.9 | 1.6 |
| dacbuf_loop pm_deg (>= 50 deg) | 94.4 | 96.2 | 91.9 | 90.9 | 93.4 | 93.3 | 94.7 |
| boxcar_loop pm_deg (>= 50 deg) | 70.2 | 69.9 | 69.4 | 68.9 | 70.7 | 70.2 | 69.7 |
| bias startup_us (<= 5 us) | 3.42 | 3.03 | 1.68 | 1.81 | 2.92 | 2.29 | 2.32 |
| bias ib_lna_ua (printed; 5-20 checked) | 8.94 | 9.51 | 14.81 | 15.23 | 9.31 | 11.44 | 11.48 |
| noise dr_db (>= 74 dB) | 76.15 | 76.43 | 75.14 | 75.05 | 76.39 | 75.99 | 75.96 |
| dac range_mv (>= 188.6, the largest window charge) | 206.1 | 251.9 | 327.6 | 334.9 | 246.4 | 284.9 | 284.9 |
| dac dnl_max_lsb, nominal (<= 0.5 LSB) | 0.030 | 0.023 | 0.035 | 0.043 | 0.020 | 0.028 | 0.028 |

Nothing failed at a crossed corner: every row holds there with the margins above. The tightest are
the DAC's range at slow and cold on the low supply (206 mV against a largest window charge of
188.6 mV: 9 %, the locked ss_cold itself) and the dynamic range with slow devices and fast passives
(75.05 dB against 74). The system deck was not run at these corners (its CPU time; the locked four
carry it).
