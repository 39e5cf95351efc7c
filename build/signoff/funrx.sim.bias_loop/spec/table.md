| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bias OTA loop with every mirror that it drives | at least 50 | 60 | deg | tt temp=-40 | 60 | 60 | met on the schematic |
