| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Error amplifier DC gain at its operating point, slow cold corner | at least 60 | 75.299 | dB | ss | 75.299 | 78.233 | met on the schematic |
| Load regulation at 2.1 V input, 0 to 20 mA | at most 0.2 | 0.24974 | mV/mA | ff temp=120.0 vdd=2.1 | 0.24974 | 0.24974 | missed on the schematic |
| Undershoot on the 0.1 to 20 mA step | at most 250 | 608.4 | mV | ss cload=0.0 temp=120 vdd=3.6 | 317.64 | 608.4 | missed on the schematic (stretch) |
