# Column Datasheet

### 2.9 Sign-off Figures

| Row | Limit | Worst | Condition | Status |
|---|---|---|---|---|
| bitline_swing | at least 150 mV | 1187.3 mV | ss, 125 C, 1.62 V | met |
| column_write | at most 1500 ps | not measured | | open |
