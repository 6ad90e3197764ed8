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
 vinp/vinm --Rsf--+--> [ swnet ] TG switches, C1 C2 C3 C4 CR1 CR2 Cc on each side, drivers
           Ccol  ===      |  xp/xm               ^ outp/outm          |
                          v                      |                    v
 vcm vcmi vrefp vrefm -> [ amp ] class-AB OTA with FVF bias + SC CMFB   [ cmp15 ] two latches -> h, l
 ibias (5 uA) -------> [ bias ] mirror and cascode levels                         |
                          ^ sw[31:0], cmp_en                                        v
 clk, rst_n, start,    hemcyc_ctrl (SystemVerilog, in ngspice through d_cosim and Verilator)
 cal_req ------------> phase sequencer | combination | offset register -> code[9:0], valid, busy
```

## Results

Every figure below comes from a transistor-level schematic simulation (no block is drawn yet) of
the run named beside it. Rows that are not met yet, and parts not built, are listed in
signoff/pending with their reasons.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Codes for -0.32, 0, +0.32 V, offset register at zero | 102, 511, 920 at tt, ss_cold and ff_hot (ideal 102, 511, 921) | within 3 LSB | adc_dc, signoff run, schematic |
| DC error, worst of nine conversions | 1 LSB | 3 LSB | adc_dc at tt, ss_cold, ff_hot, signoff run, schematic |
| Analog supply current | 114.2 uA at tt (89.7 at ss_cold, 143.5 at ff_hot) | 150 uA at tt | adc_dc, signoff run, schematic |
| Phase margin, PH3 and PH9, differential and common mode | 78.7 deg least at tt, 76.2 deg at ff_hot | 55 deg | ac part of ota_pm at tt, ss_cold, ff_hot, signoff sim, schematic |
| Phase margin, the lighter networks (PH2, PH5, PH6, PH8, PHB, PHC, reset) | 67.3 deg least at tt (PH8), 65.5 deg at ff_hot | 55 deg, project row | ac part of ota_pm, signoff sim, schematic |
| Bias start-up, current 2 us after a supply ramp against 10 us after | 100.0 % at tt, ss_cold and ff_hot | 90 to 110 % | ota_pm, signoff sim (tt, ss_cold) and signoff run (ff_hot), schematic |
| Residue settling 25 ns into PHC | 7.47 mV at ss_cold (2.92 mV at tt) | 0.2 mV (open) | ota_settle, signoff run, schematic |
| Comparator threshold error, mean magnitude plus 3 sigma of 30 samples | 19.9 mV high, 23.6 mV low at ss_cold (worst corner) | 60 mV | cmp_thr at tt, ss_cold, ff_hot, signoff run, schematic |
| OTA offset, sigma of 30 samples (printed) | 6.9 mV at tt | none | ota_offset, signoff run of a clean clone, schematic |
| Input sampling error on C2, worst previous residue | 0.93 LSB at tt, 1.34 LSB at ss_cold | 0.5 LSB (open), project row | sampling, signoff run, schematic |
| Back-to-back conversions, +0.41 V then 0 V, second code | 513 (ideal 511) | within 3 LSB | adc_b2b at tt, make record-b2b, schematic |
| CPU time of one whole-column conversion | 951 to 971 s of one thread | 2 min budget (over) | adc_dc at tt |

## Ports

| Port | Direction | Level |
|---|---|---|
| vdda, vss | supply | 1.14 to 1.26 V (OTA, CMFB, bias, comparator latches) |
| vddd | supply | as vdda (switch drivers, comparator logic) |
| vinp, vinm | input | vcm +/- vid/2, vid from -0.4 to 0.4 V |
| vcm, vcmi, vrefp, vrefm | input | 0.6, 0.45, 0.8, 0.4 V |
| ibias | input | 5 uA into the bias mirror |
| clk, rst_n, start, cal_req | input | vddd logic, clk 20 MHz |
| code[9:0], valid, busy | output | vddd logic; code is offset binary, valid for one clock after the last PHC |

The switch network, its control word and the phase table are in doc/switches.md. The review of the
plan is doc/design_review.rst and the design failures met so far are in doc/design_notes.md.

## Use

On a fresh machine of this kind (it carries ngspice 45 with d_cosim, Verilator, Icarus, the
IHP SG13G2 PDK under $PDK_ROOT and signoff), the main job builds the controller and converts
-0.32, 0 and +0.32 V at tt, printing each code:

    make cosim benches && signoff sim -j 3 signoff/hemcyc.toml adc_dc --corner tt --at vid=-0.32,0,0.32

The tests (unit tests of the measurement scripts, the controller's Icarus testbench, the d_cosim
smoke test, and `signoff run` whole on every configuration in signoff/):

    make test

The project needs `signoff`, its sign-off command, which is installed on the machine. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.
