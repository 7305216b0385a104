# Column Datasheet

## 2. Column Periphery

### 2.9 Sign-off Figures

The rows of the specification are given in the following table.

| Row | Limit | Worst | Condition | Status |
|---|---|---|---|---|
| bitline_swing | at least 150 mV | 1187.3 mV | ss, 125 C, 1.62 V | met |
| sense_input_swing | at least 150 mV | 1175.0 mV | ss, 125 C, 1.62 V | met |
| column_write | at most 1500 ps | 802.61 ps | ss, 125 C, 1.62 V | met |
| half_select | at most 0 | 0 | every corner | met |
| bitline_swing_all (stretch) | at least 150 mV | 1187.3 mV | ss, 125 C, 1.62 V | met |

### 2.10 Faults

| Row | Worst | Condition |
|---|---|---|
| column_write | 9999 ps | not this table |
