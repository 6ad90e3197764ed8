# hemcyc

hemcyc is a 10-bit column-parallel cyclic ADC for CMOS image-sensor readout on IHP SG13G2
(sg13_lv MOS at 1.2 V, cap_cmim). A conversion takes 84 clocks of 20 MHz (9N - 6 clocks, 4.2 us).
It uses the single-amplifier, ratio-independent and gain-insensitive algorithmic scheme of Hong,
Mo and Kim, "Capacitor Ratio-Independent and Op-Amp Gain-Insensitive Algorithmic ADC for CMOS
Image Sensor", section II.1. All capacitors are equal (300 fF). A correction capacitor in series
with the summing node stores the amplifier's input error in one phase and cancels it in the next,
so the residue error falls as 1/A^2, and charge is returned between capacitors, so the residue
does not depend on their ratio. The amplifier is a fully differential class-AB OTA whose input pair
is biased through flipped voltage followers, with a switched-capacitor CMFB. A 1.5-bit comparator
of two dynamic latches, with thresholds of plus and minus Vref/4 set by input-pair width ratios,
gives two decisions per cycle, and the controller combines them as B1 + (B0 >> 1).

```
 pixel model             adc_core (SPICE, transistors)
 vinp/vinm --Rsf--+--> [ swnet ] TG switches, C1 C2 C3 C4 CR1 CR2 Cc on each side, gated drivers
           Ccol  ===      |  xp/xm               ^ outp/outm          |       <- clk, tap1
                          v                      |                    v
 vcm vcmi vrefp vrefm -> [ amp ] class-AB OTA with FVF bias + SC CMFB   [ cmp15 ] two latches -> h, l
 bias lines ---------->  ^ ibias vcasn vcasp vbcm                                |  <- tap2
                          ^ W and P: wn[31:0] pn[31:0] rfwn rfpn, cmp_en          v
 clk, tap2,            hemcyc_ctrl (SystemVerilog, in ngspice through d_cosim and Verilator)
 rst_n, start,
 cal_req ------------> phase sequencer | combination | offset register -> code[9:0], valid, busy

 array's edge: [ bias ] mirror from ibias (5 uA), cascode levels, vbcm replica, for a group of columns
               [ taps ] tap1 and tap2 from clk, for a pair of columns
```

## Results

amp (the OTA with its CMFB) is drawn and extracted (capacitance only), and every bench of the
column simulates that extraction; bias, swnet, cmp15 and taps are schematics with estimated wire
loads. The Source column says which: "extracted amp" means the run holds the extracted amp with the
other blocks as schematics, "schematic" means no extracted block took part. The run is named beside
each figure: "CI" is `signoff run` in the clean-clone .ci/run of commit b99d3d0, and "make
record-..." or "signoff sim" is the recorded run of the commit named. "model" means the real-number
model, with its parameters from block simulations of the extracted amp and the other blocks'
schematics at the same corner or mismatch sample in the same run. The column's benches drive tap1
and tap2 0.42 and 0.82 ns after clk at every corner. Rows that are not met yet are listed in
signoff/pending with their reasons.

| Figure | Value | Limit | Corner | Source | Run |
|---|---|---|---|---|---|
| Codes for -0.32, 0, +0.32 V, offset register at zero, after the 16-clock start-up count | 102, 511, 921 at tt and ff_hot, 102, 511, 920 at ss_cold (ideal 102, 511, 921) | within 3 LSB | tt, ss_cold, ff_hot | extracted amp | adc_dc, CI |
| DC error, worst of nine conversions | 1 LSB | 3 LSB | ss_cold (+0.32 V) | extracted amp | adc_dc, CI |
| Analog supply current | 145.7 uA | 150 uA | tt | extracted amp | adc_dc, CI |
| Driver supply current and the levels' average currents over a conversion (printed) | vddd 7.3 to 7.7 uA; vrefp +0.11, vrefm -0.11, vcm -0.12, vcmi under 0.01 uA at +-0.32 V | none | tt | extracted amp | adc_dc, CI |
| Output common mode against vcm, at the strobe and at the end of every hold phase | 15.1 mV worst (5.8 at tt, 4.7 at ff_hot) | 20 mV, project row | ss_cold | extracted amp | adc_dc, CI |
| Latch kick on the output common mode after the strobe (cm_peak_mv, printed) | 13.3 to 21.5 mV | none | tt, ss_cold, ff_hot | extracted amp | adc_dc, CI |
| X common mode over the second halves of the hold phases (vcmi 0.45 V) | 0.421 to 0.457 V | none | tt, ss_cold, ff_hot | extracted amp | adc_dc, CI |
| Output common mode under mismatch, worst of each sample's hold phases (zero-input transient of the characterisation) | 2.2 to 104.6 mV over 30 samples, 12 above 20 mV, sigma 20.9 mV (printed) | none (open, see pending) | tt | extracted amp | model_offset, CI |
| Residue settling 24.9 ns after PHC's edge, against PHB and PHC held three clocks, worst of first cycles at +0.4 V and +-0.105 V | 0.102 mV (0.068 and 0.115 mV with tap1, tap2 and P at the late and early ends of the timing requirement) | 0.2 mV | ss_cold | extracted amp | ota_settle, CI; the ends from make record-settle-ends on the tree of acaf2f5 |
| Phase margin, PH3 and PH9, differential and common mode | 68.2 deg least (PH9) | 55 deg | ff_hot | extracted amp | ota_pm, CI |
| Phase margin, the lighter networks (PH2, PH5, PH6, PH8, PHB, PHC, reset) | 61.0 deg least (PH8) | 55 deg, project row | ss_cold | extracted amp | ota_pm, CI |
| Bias start-up, current 2 us after a supply ramp against 10 us after | 100 % | 90 to 110 % | tt, ss_cold, ff_hot | extracted amp | ota_pm, CI |
| Open-loop gain of amp alone, least of 0 and +-0.4 V differential output | 52.3 dB | 46 dB (amp's own row) | ff_hot | extracted amp | amp_gain, CI |
| amp's layout: DRC, LVS, area | no violation, 42 devices and 15 ports match, 2463 um2, 199.5 fF of wiring | zero errors, match | | layout | signoff/amp.toml, CI |
| OTA offset, sigma of 30 samples (printed) | 3.9 mV | none | tt | extracted amp | ota_offset, CI |
| Comparator threshold error, mean magnitude plus 3 sigma of 30 samples | 15.9 mV high, 21.1 mV low | 60 mV | ss_cold (worst) | schematic | cmp_thr, CI |
| Same at the common-mode row's extremes (vcm +/- 20 mV) | 26.4 mV high, 31.8 mV low | 60 mV | ss_cold | schematic | cmp_thr, make record-cmp-cm on e2ca98f |
| Order of the switch edges: last summing plate's opening to first free plate's, last opening to first closing, clk, tap1, W and P at the early end of their requirement | 0.265 ns least (0.327 ns to a closing) | 0.1 ns, project row | ss_cold | schematic | edges, CI |
| Switch gates that move while their bit's W and P agree, both ends of the requirement | 0 | 0, project row | tt, ss_cold, ff_hot | schematic | edges, CI |
| Delay of tap1 after clk and of tap2 after tap1, rising and falling edges, a pair's load with the routed controller's clock roots and swnet's gates, far column | 0.327 to 0.540 ns and 0.332 to 0.542 ns | 0.3 to 0.6 ns, project rows | tt, ss_cold, ff_hot | schematic | taps, CI |
| Crosstalk: column A at +0.3196 V beside column B stepped from -0.398 to +0.398 V, one bias cell, against A alone | code 920 in both (xtalk_lsb 0), level -0.0034 LSB (920.578 to 920.574) | none, stretch | tt | extracted amp | pair, CI |
| Input sampling error on C2, worst previous residue, read when C2's summing plate opens | 1.31 LSB (0.95 at tt, 0.81 at ff_hot) | 0.5 LSB, project row (missed, see pending) | ss_cold | schematic | sampling, CI |
| Charge stored by the PHC to PH4 edge at a +-0.4 V residue | 0.32 fC on C1, 0.43 fC on CR1 and CR2 at ff_hot (0.12 and 0.34 fC at ss_cold); the strobe ends 0.81 ns after C1's summing gate crosses at ff_hot | none | ff_hot, ss_cold | schematic | inject, make record-inject on 34eadc4 |
| Least Vds - Vdsat in amp and bias (plan: 0.1 V) | -90.4 mV (xmba, xmbb) at ss_cold, -91.1 mV (xrcn, bias replica) at ff_hot | open, see pending | ss_cold, ff_hot | schematic | ota_op, make record-op and signoff sim at ff_hot on 34eadc4 |
| CPU time of one whole-column conversion with its start-up count | 912 s against 876 s for 7b6b322, the two run side by side on this machine's present state (159 260 against 158 200 Newton iterations); 816 to 991 s in CI with every core busy | 5 min on an idle machine (missed) | tt (all three in CI) | extracted amp | adc_dc, signoff sim on b99d3d0 and 7b6b322 beside each other, and CI |
| CPU time of the DC bench (conversion, characterisation without .noise, model) | 1083 s beside the run of 7b6b322 (1029 s); 921 to 1143 s in CI | 6 min on an idle machine (missed) | tt (all three in CI) | extracted amp | adc_dc, signoff sim on b99d3d0 and 7b6b322 beside each other, and CI |
| Back-to-back conversions, +0.41 V then 0 V, second code | 513 (ideal 511) | within 3 LSB | tt | extracted amp | adc_b2b, make record-b2b on 34eadc4 |
| Model against transistors, \|model code - transistor code\| for -0.32, 0, +0.32 V | 0, 0, 0 at tt and ff_hot, 0, 0, 1 at ss_cold (model 921, transistors 920 at +0.32 V) | 1 LSB | tt, ss_cold, ff_hot | model and extracted amp | adc_dc, CI |
| Model level less transistor level (level_gap_lsb, printed) | -0.14, 0.00, +0.14 LSB at tt, -0.39, 0.00, +0.40 at ss_cold, +0.07, 0.00, -0.07 at ff_hot | none | tt, ss_cold, ff_hot | model and extracted amp | adc_dc, CI |
| DNL of a ramp of 17120 conversions, thresholds as characterised | 0.097 LSB worst (ss_cold; 0.036 at tt and ff_hot), no missing code | 0.7 LSB, none missing | tt, ss_cold, ff_hot | model | model, CI |
| Zero-input offset after the start-up calibration, sigma of 30 samples | 0.30 LSB | 0.5 LSB | tt | model | model_offset, CI |
| Same before calibration (printed) | 0.76 LSB | none | tt | model | model_offset, CI |
| Input-referred noise, an estimate from .noise of the hold networks and kT/C of the other sampling events | 0.83 LSB rms (0.78 at ss_cold, 1.01 at ff_hot), the OTA 0.70 of it at tt | 0.5 LSB, stretch (missed) | tt | model | model, CI |
| SNDR, 4096 conversions of a sine at 118.5 kHz | 52.5 dB (52.9 at ss_cold, 50.9 at ff_hot) | 56 dB, stretch (missed) | tt | model | model, CI |
| Controller testbench around the model (calibration, range, back-to-back, start and cal_req at four offsets in the clock, cal_req and reset mid-conversion) | 0 failures | 0 | | model and RTL | ctrl_tb, CI |
| Reset test, outputs unknown after reset | 0 | 0 | | RTL, Icarus | ctrl_reset, CI |
| Controller through the stock OpenROAD flow: routing, antenna and DRC violations | 0 (1165 cells, 38966 um2 of core) | 0 | kit's slow and fast Liberty | routed controller | ctrl_flow, CI |
| Controller slack with a 5 % derate: setup, recovery, hold, removal | +0.888, +13.11, +0.267, +0.766 ns (slow); +1.495, +14.19, +0.0995, +0.298 ns (fast); setup is now set by P, settled 2 ns after tap2's rise | 0 ns | kit's slow and fast Liberty | routed controller | ctrl_flow, CI |
| Planted faults: a summing-plate driver on tap1; C2's p-side input switch on vinm; xmfa gated from xp in the layout; the latch's reference pair 3 um wide; the calibration average shifted by one bit | caught by edge_order, by LVS, by dnl and by logic_bench; the input-switch fault moves sampling_error to 512 LSB, but that row is missed without it, so it is pending | caught | | | CI |
| Clean-clone CI | 79.8 min wall, 422 CPU-minutes on 8 cores, rc 0, SIGNOFF PASS for amp, SIGNOFF OPEN for hemcyc (23 of 24, sampling_error pending). The machine ran about twice as slow as for the CI of 34eadc4 (41.7 min, 215 CPU-minutes): the conversion of 7b6b322 took 876 s against 431 s then, and b99d3d0's 912 s beside it | 30 min and 200 CPU-minutes (missed) | | | .ci/run of b99d3d0 |
| CPU time of the pair bench (A alone and the pair, in parallel) | 881 and 1956 s | | tt | | pair, CI |

The layout of amp (layout/amp.py, `make layout`) puts the input pair and its flipped voltage
followers in a common centroid of wells A | B B | A with dummies, interdigitates the mirrors, and
routes the two outputs as mirror images about the centre line. doc/amp_layout.png is the image that
the script draws (`make layout-png` copies it).

![amp layout](doc/amp_layout.png)

## Datasheet

doc/datasheet.md is the reference manual: blocks, ports, timing, the calibration register,
operating conditions, every row with its limit, figure and run, the main curves, the layout and
the open items. The switch network, its control word and the phase table are in doc/switches.md,
the review of the plan is doc/design_review.rst, and the design failures met so far are in
doc/design_notes.md.

## Use

On a fresh machine of this kind (it carries ngspice 45 with d_cosim, Verilator, Icarus, the
IHP SG13G2 PDK under $PDK_ROOT and signoff), the main job builds the controller and converts
-0.32, 0 and +0.32 V at tt, printing each code:

    make cosim model benches layout && signoff sim -j 3 signoff/hemcyc.toml adc_dc --corner tt --at vid=-0.32,0,0.32

The real-number model (model/hemcyc_model.sv) is built with Verilator around the controller by
`make model`. Its command benches characterise the blocks at the run's corner and then run it, for
example the ramp, the sine and the noise estimate at tt:

    make model benches && signoff sim signoff/hemcyc.toml model --corner tt

The tests (unit tests of the measurement scripts and of the model, the controller's Icarus
testbench, the d_cosim smoke test, and `signoff run` whole on every configuration in signoff/,
which runs the model's benches, ctrl_tb and ctrl_reset too):

    make test

The project needs `signoff`, its sign-off command, which is installed on the machine. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.
