| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| synthetic supply current | | | | | | | met on the schematic |
| synthetic gm flatness | | | | | | | met on the schematic |
| synthetic SNDR from the model | | | | | | | met |
| synthetic row with no bench | | | | | | | not measured |
| synthetic logic row | | | | | | | not measured |
| synthetic project row | | | | | | | met on the schematic |
