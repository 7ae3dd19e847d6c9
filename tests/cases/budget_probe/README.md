# Array budget probe

The deck array_budget.sp is a schematic-level approximant of the 16-unit power-mixer array, built from the kit's sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 with xschem-style diffusion areas. It is used to measure what an array simulation costs and how short a measurement window can be before the array is drawn. Each unit has two LO switches (4/0.15 um), two cross-coupled pairs (8/0.5 um per device, nf=2), two cascodes (4/0.15 um, gates at VDD) and two gated NOR2 drivers with the enable PMOS at the top of the stack. The LO tree has 2/4, 8/16 and 30/60 um inverters per phase and a 2/4 um cross-coupled pair on the inverted LO lines. The enables come from ideal sources through 1/2 um inverters. The replica bias mirrors IREF (10 uA) up to 300 uA into a diode-connected copy of one switch and pair, and the baseband sits at VCM plus and minus half of vbb. The outputs have 50 ohm to VDD, and the LO is a 915 MHz square wave through 2/4 um reference inverters.

The NOR pull-ups are 5 um. With 2 um the switch gate rose in 122 ps (10 to 90%), and with 5 um it rises in 64 ps and falls in 39 ps.

The deck contains 314 device instances (310 in the array and 4 in the reference inverters), or 410 devices when fingers and multipliers are counted. The per-instance count is the one that drives simulation cost.

## Running

The runner writes one deck and one .spiceinit per run under build/work/budget/NAME and takes the CPU time of each ngspice process from wait4. Every run starts from the DC operating point and uses one thread. You can reproduce the figures below with these commands from the repository root:

```
python3 tests/cases/budget_probe/run_budget.py timing
python3 tests/cases/budget_probe/run_budget.py windows --step 5p --jobs 6
python3 tests/cases/budget_probe/run_budget.py windows --corner tt_mm --seed 1 --step 5p --jobs 7 --states fs zero --shared 1p1
python3 tests/cases/budget_probe/run_budget.py windows --step 5p --jobs 1 --states --forms 1p1 --shared 3p3
python3 tests/cases/budget_probe/run_budget.py steps --step 5p --jobs 4 --sweep --reference 3p3
```

The steps group reads the long full-scale and code 0 runs of the nominal windows group, so that group must run first. The timing group runs one simulation at a time. The machine has 8 cores (Intel Xeon at 2.00 GHz) and runs ngspice-45. Every figure is at tt and 27 C.

The kit's combined library turns on mismatch in its tt_mm section, which sets MC_MM_SWITCH to 1. Every device subcircuit then adds its own Gaussian threshold shift, scaled by 1/sqrt(l w mult), and a listing confirmed that each instance draws a different value. The seed must be given as `.options seed=N` in the deck. With `set rndseed` in .spiceinit, two runs of one deck drew different samples.

## Simulation cost

The cost was measured at code 16 with vbb at 0.6 V, over 8 LO periods (8.74 ns). A run of 2.19 ns took 20.6 CPU-s and a run of 8.74 ns took 41.5 CPU-s at tran 2p. Each run therefore has a fixed cost of 13.6 CPU-s, which is mostly spent loading a copy of the kit's models for every instance.

| Transient setting | CPU-s per ns | pout change | idd change |
|---|---|---|---|
| tran 2p (largest step 2 ps) | 3.19 | reference | reference |
| tran 5p | 1.72 | +0.0002 dB | +0.003 mA |
| tran 10p | 1.03 | -0.0003 dB | -0.017 mA |
| tran 20p | 0.65 | -0.0025 dB | +0.016 mA |
| tran 5p, method=gear | 1.32 | +0.0012 dB | +0.010 mA |
| tran 2p, 1 fF on every node | 2.53 | -0.015 dB | +0.080 mA |
| tran 5p, 1 fF on every node | 1.18 | -0.015 dB | +0.084 mA |

The rates are analysis time over simulated time, measured one run at a time. When 6 or 7 runs shared the machine, the rate at tran 5p rose to 2.0 to 2.5 CPU-s per ns. Adding 1 fF on every node made the simulation faster, not slower (0.79 times the time at 2 ps and 0.69 times at 5 ps). This stand-in has no coupling capacitors, so it does not predict the slowdown from extraction.

## Window length

Each state was simulated on its own from the operating point with 1 settling and 1 measured LO period (1+1), with 3+3 and with 10+20. The zero-baseband row was measured on mismatch sample 1 (tt_mm, seed 1), because the nominal array is symmetric and gives no zero-baseband leakage. With ideal supply and ground, the gated state gives only the numerical floor.

| Figure | 1+1 | 10+20 | 1+1 error | Margin to the row | Error over margin |
|---|---|---|---|---|---|
| pout_dbm, nominal | -0.1250 | -0.1250 | -7e-8 dB | 3.88 dB | 2e-8 |
| idd_ma, nominal | 9.6274 | 9.6274 | +1.4e-7 mA | 2.37 mA | 6e-8 |
| pout_dbm, sample 1 | -0.2197 | -0.2197 | 2e-10 dB | 3.78 dB | 5e-11 |
| leak_zero_dbc, sample 1 | -60.206 | -60.206 | 5e-9 dB | 20.2 dB | 3e-10 |
| leak_off_dbc, nominal | -163.6 | -163.8 | 0.17 dB | 124 dB | 1e-3 |

The 3+3 windows agree with 10+20 at least as closely. From the operating point, the array reaches its periodic state within one LO period.

A shared transient behaves differently. When code 0 follows full scale in one transient, its window holds the tail of the previous state (0.13 mV of fundamental).

| Shared leakage transient (full scale, code 0, zero baseband) | leak_off_dbc | leak_zero_dbc |
|---|---|---|
| 1+1, nominal, tran 5p | -70.50 | symmetric |
| 1+1, nominal, tran 2p | -70.49 | symmetric |
| 3+3, nominal, tran 5p | -98.31 | symmetric |
| 1+1, sample 1, tran 5p | -70.37 | -60.206 |

At the -40 dBc limit, this tail is 3% of the leakage amplitude and can move the figure by up to 0.26 dB. The zero-baseband window after code 0 matched its separate run. You can avoid the tail by placing code 0 first, straight after the operating point, or by giving it three settling periods.

## Code steps

Codes 8 and 9 were measured with 1+1 each in one transient and compared with separate 3+3 runs. One unit is 27.55 mV of differential fundamental.

| Check | Error |
|---|---|
| Code 8, then code 9, in one transient | -3.4e-6 unit and -1.4e-6 unit |
| Codes 0 to 16 in one transient, codes 8 and 9 | +8.2e-6 unit and +2.7e-5 unit |
| Codes 0 to 16 in one transient, codes 0 and 16 against 10+20 | at most 2e-9 unit |

The 1+1 sweep gives an INL of 0.0206 unit and a DNL of 0.0052 unit. Its supply current settles more slowly than its amplitude (5.5096 mA at code 8 after the step against 5.5080 mA steady).

## Cost in CI

The table applies the measured rates at one core (13.6 CPU-s for each run, plus 3.19 or 1.72 CPU-s per ns) to the array benches. Linearity has 17 codes, leakage has 3 windows, and the model bench is taken as one more 17-code sweep at every corner. IMD3 runs once at tt with 128 measured periods after the settling. Mismatch is 40 runs of the leakage bench. Every figure is in core-minutes.

| Window and step | Seven corners, fullscale + linearity + leakage | Model bench, seven corners | 40 mismatch samples | IMD3 | Total |
|---|---|---|---|---|---|
| 3+3, tran 2p | 56.0 | 43.1 | 50.9 | 7.8 | 157.8 |
| 3+3, tran 5p | 32.4 | 24.0 | 31.6 | 4.3 | 92.3 |
| 1+1, tran 2p | 21.8 | 15.4 | 23.0 | 7.7 | 68.0 |
| 1+1, tran 5p | 14.0 | 9.0 | 16.6 | 4.3 | 43.9 |
| 1+1, tran 5p, one shared transient per corner | 9.5 | shared | 16.6 | 4.3 | 30.3 |

The shared transient steps codes 0 to 16 and then adds a zero-baseband window, so fullscale, linearity, leakage and the model comparison read one run of 39.3 ns (81 CPU-s) at each corner.

The array and mismatch lines of the verification budget (comseg architecture, Verification budget) total 50 core-minutes, and the other lines add 50. With 3+3 at tran 2p, linearity at seven corners takes 43 core-minutes and the mismatch samples take 51, far past their 50. With 1+1 at tran 5p the array benches need 43.9 core-minutes, or 30.3 with the shared transient. The whole run then needs 94 or 80 core-minutes, which is 47 or 40 minutes on 2 cores if the jobs pack perfectly. The fixed cost of each run is a large part of this (48 runs take 10.9 core-minutes in the shared case), so the number of ngspice runs matters as much as the window length.

## Limits of these results

Every figure is pre-layout, at tt and 27 C. Run time at the other corners was not measured, and neither were extraction, DRC and LVS time or the effect of extracted coupling capacitance. IMD3 and the model bench were not simulated, and their costs are extrapolated from the measured rates. The leakage figures of this schematic come from threshold mismatch alone, because the supply and ground are ideal. Only one mismatch sample was run with a fixed seed.
