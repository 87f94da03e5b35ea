# Headroom study, sg13_lv_nmos

These figures come from `make headroom` on commit ee194f3, with ngspice-45 on one thread per run and the kit ihp-sg13g2. The study runs `tclsh benches/headroom_study.tcl build/headroom/study` and then checks that the committed I_spec,sq and gain tables match a fresh run, which they did.

## 1. Method

Each case sets the gate of a W = 1 um device so that the forward current with VDS = 0.6 V is IC I_spec,sq W/L, using that corner's I_spec,sq from the committed table. At that gate the literal VDS is where I_D reaches (1 - epsilon) of the line fitted over the upper half of a drain sweep. The charge-based VDS is where alpha = I_R / I_F falls to epsilon, with I_R the current when the source is raised to VDS and the drain held 0.6 V above it. The rule column is U_T v_dssat(IC, alpha = epsilon) and the approx column U_T (sqrt(4 IC + 1) + 3), with epsilon = exp(-4) = 1.832 %. Both error columns are the measured VDS over the rule, minus 1. The last two columns are the model's gms/gds from finite differences at VDS equal to the rule's figure, and the rule's own A = exp(4).

## 2. Table

The run printed the table below.

```
corner         L/um    IC    VG/V literal/V  charge/V    rule/V  approx/V  lit/err  chg/err  gms/gds      A
tt              0.5   0.1  0.2188    0.5363    0.1147    0.1059    0.1082  +406.5%    +8.3%     17.3  54.60
tt              0.5     1  0.3132    0.5150    0.1330    0.1225    0.1354  +320.4%    +8.5%     16.0  54.60
tt              0.5    10  0.4936    0.4514    0.2250    0.2050    0.2432  +120.2%    +9.8%     11.6  54.60
tt                2   0.1  0.1712    0.5065    0.1122    0.1059    0.1082  +378.3%    +6.0%     24.5  54.60
tt                2     1  0.2640    0.4762    0.1304    0.1225    0.1354  +288.7%    +6.5%     22.5  54.60
tt                2    10  0.4414    0.3933    0.2207    0.2050    0.2432   +91.9%    +7.7%     15.1  54.60
slow_hot        0.5   0.1  0.1754    0.4672    0.1471    0.1405    0.1435  +232.6%    +4.8%     15.2  54.60
slow_hot        0.5     1  0.2985    0.4459    0.1713    0.1625    0.1796  +174.3%    +5.4%     14.6  54.60
slow_hot        0.5    10  0.5335    0.4000    0.2908    0.2719    0.3226   +47.1%    +6.9%     11.5  54.60
slow_hot          2   0.1  0.1169    0.4386    0.1463    0.1405    0.1435  +212.2%    +4.2%     21.6  54.60
slow_hot          2     1  0.2407    0.4059    0.1710    0.1625    0.1796  +149.8%    +5.2%     20.6  54.60
slow_hot          2    10  0.4761    0.3383    0.2902    0.2719    0.3226   +24.4%    +6.7%     15.0  54.60
slow_cold       0.5   0.1  0.3283    0.4747    0.0889    0.0822    0.0840  +477.1%    +8.1%     20.0  54.60
slow_cold       0.5     1  0.4006    0.4588    0.1027    0.0952    0.1052  +382.1%    +7.9%     17.9  54.60
slow_cold       0.5    10  0.5405    0.4077    0.1747    0.1592    0.1889  +156.1%    +9.7%     12.4  54.60
slow_cold         2   0.1  0.2730    0.4515    0.0879    0.0822    0.0840  +448.9%    +6.9%     27.1  54.60
slow_cold         2     1  0.3449    0.4287    0.1018    0.0952    0.1052  +350.4%    +7.0%     23.8  54.60
slow_cold         2    10  0.4831    0.3615    0.1724    0.1592    0.1889  +127.0%    +8.3%     15.7  54.60
fast_cold       0.5   0.1  0.2249    0.6022    0.0917    0.0822    0.0840  +632.2%   +11.5%     19.6  54.60
fast_cold       0.5     1  0.2996    0.5823    0.1061    0.0952    0.1052  +511.9%   +11.5%     17.1  54.60
fast_cold       0.5    10  0.4437    0.5177    0.1801    0.1592    0.1889  +225.1%   +13.1%     11.3  54.60
fast_cold         2   0.1  0.1858    0.5707    0.0887    0.0822    0.0840  +593.9%    +7.8%     27.4  54.60
fast_cold         2     1  0.2582    0.5445    0.1028    0.0952    0.1052  +472.1%    +8.0%     23.3  54.60
fast_cold         2    10  0.3978    0.4635    0.1744    0.1592    0.1889  +191.1%    +9.5%     14.8  54.60
fast_hot_low    0.5   0.1  0.0725    0.4613    0.1501    0.1405    0.1435  +228.4%    +6.8%     15.8  54.60
fast_hot_low    0.5     1  0.1989    0.4387    0.1751    0.1625    0.1796  +169.9%    +7.8%     14.8  54.60
fast_hot_low    0.5    10  0.4407    0.4003    0.2986    0.2719    0.3226   +47.2%    +9.8%     10.6  54.60
fast_hot_low      2   0.1  0.0313    0.4296    0.1472    0.1405    0.1435  +205.8%    +4.8%     22.7  54.60
fast_hot_low      2     1  0.1561    0.3972    0.1723    0.1625    0.1796  +144.4%    +6.0%     20.9  54.60
fast_hot_low      2    10  0.3947    0.3372    0.2938    0.2719    0.3226   +24.0%    +8.1%     14.0  54.60
```

## 3. Findings

The literal VDS lies between 0.34 and 0.60 V at every IC, 24 % to 632 % above the rule. Drain-induced barrier lowering keeps I_D rising with VDS, so the fitted line never flattens and its (1 - epsilon) point says nothing about the channel's saturation. The figure is printed as the study's record and is not used for sizing.

The charge-based VDS lies 4.2 % to 13.1 % above the rule at every case. The model's weak-inversion source slope, gms U_T / I_F, is 0.938 (L = 0.5 um) and 0.960 (L = 2 um) at tt in the source sweeps of tests/test_study.tcl, not 1, so the current falls more slowly with the source voltage than EKV assumes and alpha reaches epsilon later. In the same tests a device at IC 0.01, L = 2 um, tt, gives alpha = 2.32 % at VS = 4 U_T, 1.27 times exp(-4). The error is largest at IC 10 for every corner and length, and largest of all at fast_cold, L = 0.5 um. A device biased at the rule's VDS therefore holds alpha a little above epsilon, and the headroom budgets must carry up to 13 % more than the rule.

The model's gms/gds at the rule's VDS is 10.6 (fast_hot_low, L = 0.5 um, IC 10) to 27.4 (fast_cold, L = 2 um, IC 0.1), against A = 54.60. Gain budgets take these figures through headroom::model_gain, which reads lib/headroom/gain_table.tcl, in place of exp(4).
