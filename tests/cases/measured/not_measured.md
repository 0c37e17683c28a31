| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 4 GHz, typical corner | at least 10 |  | dB |  |  |  | not measured |
| S21, least from 3.0 to 5.0 GHz | at least 10 |  | dB |  |  |  | not measured |
| S11, greatest from 3.0 to 5.0 GHz | at most -7 |  | dB |  |  |  | not measured |
| Rollett K, least from 0.1 to 20 GHz (above 1) | at least 1 |  |  |  |  |  | not measured |
| B1, least from 0.1 to 20 GHz (above 0) | at least 0 |  |  |  |  |  | not measured |
| greatest less least S21 from 3.0 to 5.0 GHz | at most 3 |  | dB |  |  |  | not measured |
