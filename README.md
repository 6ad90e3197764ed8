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
RESULTS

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
