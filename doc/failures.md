# Design failures

Each entry is a failure met while designing, with its cause and the fix. The run or bench that showed it is named where there was one.

## Loop

- **Out-of-band gain at 1.5 and 4 missed the 60 dB design target.** `make loop` gave a worst quantization-limited peak of 56.5 dB (OBG 1.5) and 56.9 dB (OBG 4, at RC 1.012), because a low OBG gives too little in-band shaping and a high one overloads a one-bit loop at the slow end of the window. The NTF was set to OBG 2.8, which gave 59.8 to 60.7 dB over RC 1.012 to 1.188.
- **Summer pole slower than its 1 ns budget.** With the fitted legs (177.5 k, 150 k, 882 k) the loop_delay bench gives 1.49 ns at tt and 1.83 ns at ss_cold. Lower legs would load both OTAs further, so the pole was taken into the coefficient fit at its measured tt value instead.

## Comparators

- **Loop comparator missed decisions at 1 mV.** The NAND latch loaded the StrongARM outputs by an amount that depended on the previous decision, which gave hysteresis. An inverter pair now sits on each side between the StrongARM and the latch.
- **cal_comparator flipped early.** Its slow, large input pair let both StrongARM outputs fall together, so both latch inputs asserted and q glitched each cycle. The first inverter now has a low trip point (PMOS l = 0.42, NMOS l = 1), and q is read on the falling edge, as cal_sar reads it.
- **ngspice stopped on a kit model bin.** nfet_01v8 at w = 4, l = 1, nf = 2 falls in a bin with a negative Dsub, which is fatal. The device uses 4 um fingers (w = 8, nf = 2).
- **cal_comparator offset too large.** A w = 16, l = 2 pair gave about 1.3 mV sigma over four samples. The pair is now w = 32, l = 2 with larger latch devices (about 0.8 mV over four samples).

## Calibration path

- **Comparator kickback mistrimmed RC by 26 % at tt.** About 45 mV of kickback on the 1.3 pF replica against a 7.2 pF VTH decoupling capacitor made wrong decisions with the replica 15 to 40 mV above VTH (code 6). The VTH decoupling capacitor was removed and VTH is loaded by an idle cal_replica instead, so the kickback is common to both comparator inputs. VTH now moves by 61 to 92 mV at the decision (calibration runs of the sign-off run), which is outside the 0.5 mV kickback budget but common-mode.
- **The replica's own node load made it 17 % slow.** About 190 fF of resistor and comparator capacitance sat on the replica node, and the error changed with code. The replica's fixed part was cut from 31 to 21 units to cancel it.
- **A bare bank copy on VTH unbalanced the kickback again.** Once only the replica's fixed part was trimmed, decisions went wrong with the replica 5.5 mV above VTH (-8.9 % at tt). The idle load on VTH is now a whole cal_replica.
- **Replica unit at the old size.** A 3.9 um unit side left over from an earlier half-LSB unit ended the trim at code 4 (-35 %). The unit is now cnom/62.
- **Bank parameters lost in the netlist.** Parameters declared inside cap_bank became undefined once the cell was written out twice (listed, and inside cal_replica). The expressions are written into each device line.
- **MIM side off by a factor of 10^6.** The capacitor's w is already in um. Fixed.

## Logic

- **Unknown outputs in the reset test.** rst_n starting at 0 at time zero gives no falling edge, so the outputs stayed unknown until the first clock. The testbench now drives rst_n from x to 0.
- **vlnggen named the library after nothing.** Given only .sv sources, it wrote `.so`. The make rule links the wrapper in as `cal_sar.v`.
