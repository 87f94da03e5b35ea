# Bias replicas and the output common mode

The bias cell of commit f83192b set the OTA's folding current with a bare diode, XMNB3, whose drain sat at its own VGS: 67 mV at fast_hot_low against the 159 mV of the OTA's folding node. The OTA's folding sources then carried 13.8 uA against 10 uA, the switched-capacitor CMFB pulled CMC below VBP, and the output common mode settled 30 mV low (design review R28). The runs below led to the cell of commit d4596c4, in which IBIAS feeds a cascoded VBN replica and every NMOS sink is a cascoded copy of it. The current figures of that cell are in the bias datasheet; this report keeps the attempts.

## 1. Method

Every run is a copy of a corner's deck of `OMP_NUM_THREADS=1 signoff sim signoff/dsm2.toml ota_dc --schematic --samples 0` on commit f83192b (twelve reset periods, reltol 1e-6), with its cells file replaced by one that holds the ota schematic and the bias subcircuit under study, run by ngspice 45 with `.options klu` and read by benches/ota_post.tcl of that commit. The operating point was read with `meas` at the midscale sample (28 periods plus 383 ns). The output common mode is v(outp) / 2 + v(outn) / 2 there, against VCM = VDD / 2 (0.6 V at tt, 0.66 V at fast_cold, 0.54 V at the three 1.08 V corners). The scratch decks were not committed.

## 2. Replica errors of the cell of f83192b

The table gives the OTA's folding current over the VBN diode's current, against the drawn ratio of 82 to 8 fingers, and the tail over the VTAIL diode, against 37 to 3.

| Corner | Folding ratio error | Tail ratio error | Folding uA | Output uA | Common mode error (mV) | Gain (dB) | Swing (Vpp) |
|---|---|---|---|---|---|---|---|
| tt | -1.9 % | +0.3 % | 9.97 | 4.00 | -1.5 | 56.802 | 1.3706 |
| slow_hot | +5.6 % | -0.5 % | 11.10 | 4.94 | -13.6 | 51.226 | 0.8814 |
| slow_cold | -10.0 % | -4.5 % | 8.55 | 3.24 | +0.4 | 59.084 | 1.2939 |
| fast_cold | -5.3 % | +2.2 % | 9.49 | 3.55 | +4.3 | 61.302 | 1.8077 |
| fast_hot_low | +25.2 % | +1.7 % | 13.80 | 7.24 | -29.6 | 49.929 | 0.8708 |

The folding replica's error follows its drain voltage (VBN = 67 to 258 mV against a folding node of 122 to 182 mV). At -40 C the same current error moves CMC by a third of what it does at 125 C, so the common mode follows the error at the hot corners only.

## 3. Topologies tried

Each try changed only the bias cell. Try A and B keep the cell's IBIAS diode and its PMOS mirror into the VBN replica; try C feeds the replica from IBIAS itself.

| Try | Change |
|---|---|
| A | VBN replica (8 fingers of 4/5 um) under a 7-finger cascode at VCN; its gate driven by a source follower of W/L = 1/15 um from the cascode's drain, on a two-finger sink on the IBIAS gate |
| B | the same replica and cascode; the cascode's drain taken to VBN through a diode-connected level shift of W/L = 1/30 um, with one 4/5 um pull-down unit at VBN, fed by 9 PMOS fingers |
| C | IBIAS into the cascoded replica of try B (7 fingers, 6-finger cascode, one pull-down); every NMOS sink a 4/5 um copy on VBN under a cascode at VCN; the VBP replica under a 15-finger cascode at VCP, its drain a one-finger NMOS level shift below VBP, with a one-finger pull-up; the IBIAS diode and its PMOS copy into the VBN replica removed |

| Try | Corner | Common mode error (mV) | Gain (dB) | Swing (Vpp) |
|---|---|---|---|---|
| A | tt | -0.2 | 56.879 | 1.3293 |
| A | slow_hot | -5.6 | 51.868 | 0.9147 |
| A | slow_cold | outputs at 0.065 V | -29.555 | 0.0057 |
| A | fast_cold | +2.3 | 61.510 | 1.5539 |
| A | fast_hot_low | -0.8 | 53.024 | 0.9473 |
| B | tt | -2.0 | 56.759 | 1.3707 |
| B | slow_hot | -5.9 | 51.814 | 0.8941 |
| B | slow_cold | -5.1 | 58.515 | 1.2836 |
| B | fast_cold | +1.1 | 60.970 | 1.8040 |
| B | fast_hot_low | -5.4 | 52.618 | 0.9171 |
| C | tt | +1.3 | 56.869 | 1.3690 |
| C | slow_hot | -1.1 | 52.078 | 0.8974 |
| C | slow_cold | -4.9 | 58.110 | 1.2716 |
| C | fast_cold | +4.8 | 61.014 | 1.7893 |
| C | fast_hot_low | +4.1 | 53.334 | 0.9279 |

The follower of try A left the cell in a second state at slow_cold within the 16.8 us of the deck (cascode drain at 3.5 mV, VBN at 422 mV, held by the OTA's gate capacitance on a 0.33 uA sink), and it closes a loop of two high-impedance nodes, so it was dropped. Try B still copies the VBN replica through a PMOS mirror whose output sits 0.3 to 0.7 V from its diode, which leaves 5 to 6 mV of common-mode error at the 1.08 V corners. Try C removes that mirror: the sinks that feed the VBP replica and the tail diode copy the folding replica at the folding node's drain voltage, so an error of that replica moves every OTA current together.

No simple level shift holds the tail replica at the OTA tail's drain voltage. That drain sits at VCMI plus the pair's VSG (631 mV at fast_hot_low, 891 mV at slow_cold), while VTAIL sits at 823 and 626 mV. The shift from a replica pair device's drain to VTAIL would have to lie between 335 and 394 mV at every corner, and a device's VGS spans more than that window over the corners. The tail diode therefore stays bare; its error reaches the output branch as 1.5 times the tail error, which moves the output common mode by about 1 mV at fast_hot_low and 1.6 mV at slow_cold by the table of section 2.

## 4. Placing VCN

With try C, VCN to every device (the OTA and the bias cell's own cascodes) was moved by an ideal series source between the NMOS stack and its loads.

| VCN shift | slow_hot gain (dB) | slow_hot swing (Vpp) | fast_hot_low gain (dB) | fast_hot_low swing (Vpp) | tt gain (dB) |
|---|---|---|---|---|---|
| 0 mV | 52.078 | 0.8974 | 53.334 | 0.9279 | 56.869 |
| -10 mV | 52.057 | 0.9262 | 53.244 | 0.9592 | |
| -20 mV | 51.962 | 0.9585 | 53.022 | 0.9828 | 56.754 |
| -30 mV | 51.741 | 0.9800 | 52.595 | 1.0054 | 56.345 |

Lowering VCN by 30 mV costs 0.34 dB at slow_hot and 0.74 dB at fast_hot_low, far less than the 2.6 to 3.8 dB that the folding source's gds alone suggested (design review R40), because the NMOS cascode still multiplies the folding source's output resistance. The stack was then sized for about 20 mV less VCN. The design script's EKV estimate places the folding node about 15 mV below the simulated one, so its NMOS target (margin_n in lib/dsm2/bias_design.tcl) lies at -0.3 U_T, and the simulated margin over the model's own vdss is read by the bias_start bench (bias datasheet, section 5).

| Stack (lower, upper fingers, current) | slow_hot VCN (mV) | slow_hot gain, swing | fast_hot_low gain, swing |
|---|---|---|---|
| 2, 95, 1.875 uA (f83192b) | 329.8 | 52.078 dB, 0.8974 Vpp | 53.334 dB, 0.9279 Vpp |
| 1, 44, 0.75 uA | 309.1 | 51.925 dB, 0.9584 Vpp | 52.967 dB, 0.9827 Vpp |
| 2, 85, 1.375 uA | 301.9 | 51.768 dB, 0.9723 Vpp | 52.661 dB, 0.9967 Vpp |

These two rows ran try C with a six-unit level shift and one pull-down unit. The committed cell takes the first of them (lower 1, upper 44), because it meets both rows with the widest gain margin and the least current and area; it also takes two pull-down units and a three-unit level shift, so that every count of the common-centroid arrays is even.

## 5. The committed schematic

`OMP_NUM_THREADS=1 signoff sim signoff/dsm2.toml ota_dc --schematic --samples 0 -j 5` on commit d4596c4 (the bench of that commit, twelve reset periods at reltol 1e-6) read:

| Corner | Gain (dB) | Swing (Vpp) |
|---|---|---|
| tt | 56.839 | 1.3942 |
| slow_hot | 51.954 | 0.9578 |
| slow_cold | 58.291 | 1.3075 |
| fast_cold | 61.080 | 1.8083 |
| fast_hot_low | 53.004 | 0.9777 |

## 6. The extracted ota

On the lean extraction of the ota of commit f83192b with the bias of try C and VCN 20 mV lower, the output common mode read 12 to 20 mV low at every corner (585.1 mV at tt, 525.7 at slow_hot, 520.5 at slow_cold, 644.6 at fast_cold, 528.3 at fast_hot_low). Copies of that netlist with groups of wiring capacitors deleted, at slow_cold:

| Capacitors deleted | Common mode (mV) | Swing (Vpp) |
|---|---|---|
| none | 520.5 | 1.2703 |
| PHI1B to RBP (5.24 fF) | 543.4 | 1.3352 |
| the 20 between PHI1, PHI1B, PHI2, PHI2B and RAP, RAN, RBP, RBN, CMC | 540.2 | 1.3264 |
| the 8 between VSS or VDD and RAP, RAN, RBP, RBN | 520.9 | 1.2688 |
| the 4 between the reset plates of the two sides | 516.1 | 1.2656 |
| the 6 between each output and the other side's plates | 520.5 | 1.2689 |
| all 83 on RAP, RAN, RBP, RBN, CMC | 537.6 | 1.3395 |

PHI1B rises at the end of phi1 while RBP is released and injects about 5.7 fC into it, which the CMFB carries into CMC every period. The ota's routing was changed so that every clock couples at most 0.5 fF to the CMFB plates and CMC (Folded-cascode OTA, section 7).
