# Power stage

## Power-down current from switch leakage

The first powerdown run at ff_hot drew 21.7 uA against 20. Measuring each block's
vin current in the power-down state at ff_hot put 12.0 uA in the core, 5.0 uA in
the keeper and 0.6 uA in the gate driver. In the frozen phase one off switch
stands between vin and vout (S1 of SC1) and one between vout and ground (S3 of
SC1), and a 300 um pfet_01v8 at L = 0.15 um leaks 8.7 uA at ff, 85 C and 1.8 V,
against 0.034 uA at L = 0.18 um (the 100 um nfets leak under 1 nA). S1 and S3, and
the pfets of the last two taper_buffer stages, now use L = 0.18 um. The powerdown
run at ff_hot then gave 9.6 uA, and load efficiency at tt stayed at 75.8 %.
