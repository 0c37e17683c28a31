| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| NF from .noise with a 50-ohm source, greatest from 3.0 to 5.0 GHz | at most 4.5 | 4.0678 | dB | ss_hot | 4.0678 | 4.0678 | met on the schematic |
| NF at 4 GHz | at most 3.5 | 3.5741 | dB | ss_hot | 3.5741 | 3.5741 | missed on the schematic (stretch) |
