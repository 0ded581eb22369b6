# ctdsm

ctdsm is a second-order continuous-time delta-sigma modulator for the baseband of a SKY130 low-IF receiver. It converts a differential input over a 625 kHz band at a 40 MHz clock (OSR 32) into a one-bit stream, aiming at 58 dB peak SNDR from a 1.8 V supply shared with the digital baseband (1.62 to 1.98 V, -40 to 85 C). Each integrator's OTA is a single-stage fully differential amplifier whose gain is boosted by a cross-coupled PMOS negative-resistance load. At start-up a replica of the first capacitor bank is compared against a ladder threshold, and a five-bit successive-approximation search (cal_sar) sets both integrators' banks to 1.1 times the nominal RC product.

Every analog block is a hand-written SPICE subcircuit on the kit's devices (circuits/), the calibration logic is synthesisable SystemVerilog (rtl/), and the benches are plain ngspice decks (benches/).

## Block diagram

```
                 VREFP VREFN                               ref_ladder: VCM 0.8 V, VTH
                   |     |
 INP --R_in1--+   dac (NRZ, retimed on the falling CLK edge) <--- flip-flop <---+
 INN --R_in1--+    |  R_dac1        |  direct leg                              |
              v    v                v                                          |
          +--------+          +--------+          +--------+      +----------+ |
          |  int1  |--------->|  int2  |--------->| summer |----->|comparator|-+--> DOUT
          |ota+bank|<--R_g----|ota+bank|          +--------+      |StrongARM |
          +--------+ (crossed)+--------+              ^           | + SR     |
               ^                                      |           +----------+
               +---- int1 and int2 legs --------------+                ^ CLK

 cal_replica (bank copy, R_rep = 3 R_in1) --> cal_comparator (against VTH) --> CAL_CMP
 cal_sar --> CODE[4:0] to the three banks, REP_RST, REP_CHG, CAL_EN (clock gate), INT_RST
```

## Results

RESULTS

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V, 1.62 to 1.98 V |
| VREFP, VREFN | input | reference, 1.2 V and 0.4 V |
| IBIAS | input | 10 uA into the block |
| CLK | input | 40 MHz, 50 % duty |
| INP, INN | input | signal, common mode 0.8 V, ±0.8 V differential full scale |
| VCM | output | reference mid-point for the input driver |
| DOUT | output | bit stream, valid 5 ns after the rising clock edge |
| CODE[4:0], REP_RST, REP_CHG, CAL_EN, INT_RST | input | from cal_sar |
| CAL_CMP | output | calibration comparator decision, to cal_sar |

The references and IBIAS must be valid before RST_N of cal_sar rises. cal_sar then waits 48 clocks for the reference ladder to settle before its first trial.

## Using it

The project needs the tools of the `chip` machine: ngspice 45 with its XSPICE code models, Verilator and Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list (signoff/pending), which CI prints.

| Command | What it does |
|---|---|
| `make sim` | builds the calibration logic for d_cosim and runs the whole modulator at typical on a DC input of 0.25 of full scale, printing the mean code and its error |
| `make test` | the unit tests, then `signoff run` on each configuration in signoff/ |
| `make tables` | gm/ID tables of the four 1.8 V MOSFET flavours at tt, ss_cold and ff_hot into build/gmid/ |
| `make loop` | the loop design: resistor and capacitor values and the quantization-limited SQNR at RC 1.012, 1.1 and 1.188 |
| `signoff sim signoff/ctdsm.toml BENCH --corner tt` | one bench at one corner |

`make test` is the test command that CI runs (.ci/run installs what it needs first).
