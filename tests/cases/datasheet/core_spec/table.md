| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power into 50 ohm at the top table entry, after trim, with the drawn pa_core extracted | at least 12 | 15.9 | dBm | tt | 15.9 | 15.9 | met |
