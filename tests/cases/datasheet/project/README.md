# ladder-pulse

Example README for the datasheet tests.

```
 RFIN -L1- M1 -L2- VDD
 IREF -> lp_bias -> gates
```

## Results

Text before the table stays.

<!-- results: written by make datasheet from the last sign-off run -->
| Row | Limit | tt | Worst (corner) | Status |
|---|---|---|---|---|
| Old row | 1 dB max | 2 dB | 3 dB (tt) | met |
<!-- end of results -->

Text after the table stays.
