# Device choice bench (sim/device_choice.tcl, inverter at the cells' sizes, VDD = 0.5 V)

| corner | nfet | pfet | VM at 0.5 V (V) | Ion,n / Ion,p | leakage in=0 (pA) | leakage in=1 (pA) |
|---|---|---|---|---|---|---|
| tt | nfet_01v8 | pfet_01v8 | 0.343 | 0.23 | 0.5 | 10.3 |
| tt | nfet_01v8 | pfet_01v8_hvt | 0.224 | 4.87 | 0.5 | 0.5 |
| tt | nfet_01v8_lvt | pfet_01v8 | 0.294 | 1.42 | 0.8 | 10.3 |
| ss | nfet_01v8 | pfet_01v8 | 0.344 | 0.17 | 0.5 | 1.9 |
| ss | nfet_01v8 | pfet_01v8_hvt | 0.214 | 10.10 | 0.5 | 0.5 |
| ss | nfet_01v8_lvt | pfet_01v8 | 0.306 | 0.73 | 0.5 | 1.9 |
