# Output spread over mismatch at tt

- command: `signoff sim signoff/schtill.toml dc --corner tt --samples 300`
- commit: 80ae8c2
- view: transistors, schtill_ea, schtill_ccfb, schtill_comp and schtill_pass from their extracted layouts (capacitance only), schtill_bias and schtill_div from their schematics
- limits: 1.164 to 1.236 V over 0 to 10 mA (specification, row 1)

The centre is the mean of each sample's lowest and highest output over the load sweep.

| VIN | samples | mean centre | sigma | lowest output (sample) | highest output (sample) | samples outside |
|---|---|---|---|---|---|---|
| 1.5 V | 300 | 1.1974 V | 4.59 mV | 1.1783 V (251) | 1.2193 V (31) | 0 |
| 2.5 V | 300 | 1.1971 V | 4.75 mV | 1.1771 V (251) | 1.2189 V (31) | 0 |
