| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| synthetic gm flatness of the drawn cell | | | | | | | met |
