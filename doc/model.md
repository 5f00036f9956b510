# GLEQ model

The Python model in gleq/model/ describes one half of the driver and its quiescent-current loop by their
equations. Every parameter comes from block runs at the corner in question, which the model bench makes through
the corner's header and netlist from signoff: the bench `model` in signoff/gleq.toml runs
`python3 -m gleq.model.bench` once per corner, fits the parameters, prints the model's figures, and runs the
whole driver's THD bench once on transistors to compare with. The row model_thd holds the difference at tt
within 3 dB.

| module | what it computes |
|---|---|
| spice.py | the block decks' set-up (the kit's compiled models, the configuration's init lines), runs and tables |
| netlist.py | one half's signal path read from cells/gleq_half.spice, and device sizes from the cells |
| decks.py | the block decks: signal path, output stage, buffer, and benches/thd.sp for the transistor run |
| output_stage.py | class-AB transfer, gain variation, comparator trips, gm/ID of the output devices |
| signal_loop.py | loop gain and phase margin, closed-loop harmonics, differential THD |
| quiescent_loop.py | the phase detector clock by clock as rtl/gleq_pd.sv makes it, behind gleq_pd_pair's synchroniser of EN and ACQ, the pump, attenuator and lag |
| offset.py | input-referred offsets from device areas (Pelgrom) |
| noise.py | output noise density and integrated noise |
| bench.py | the command bench |
| sweep.py, powerup.py | the records that are too long for CI (`make model-records`) |

## Block runs

| deck | circuit | analyses | parameters |
|---|---|---|---|
| signal | gleq_half without gleq_cp, gleq_buf and gleq_lsu (taken from the cell, so a change there reaches the model), gleq_bias, 250 ohm to mid-supply and 100 pF, VCORR from a bench source | operating points for Iq = 200 uA; AC loop gain with the loop broken at Rf's far end as half_ac.inc breaks it; AC from VCORR and .noise with the loop closed; a transient of one period | T(f), Iq at the preset, d ln(Iq)/d VCORR, gm of stage1's and the EAs' pairs and loads, the local loop's harmonics, output noise |
| stage | gleq_core (the extracted layout) twice: output held at mid-supply, and into the half-load | DC sweeps of each gate, and of both gates together | I_P(V_GP), I_N(V_GN), each comparator's trip, gm/ID at 200 uA, the transfer |
| buffer | gleq_buf with gleq_bias, HOLD at the replica's level | op, AC, .noise | attenuation k, VCORR at the preset, HOLD's preset level, noise at VCORR |
| thd | benches/thd.sp and benches/driver.inc as they are | as the thd bench | thd_tran_dbc and the gain, by gleq.measure.thd |

In the signal deck the main loop is closed at DC through a servo with a time constant of 1e9 s, so the operating
point sits at the quiescent output while the AC runs and the transient see the loop open. The transient drives the
input with a cosine from t > 0 (the forward path integrates, and a sine would leave a DC step at the output) and
analyses the period from 10 us.

## Output stage

With both gates moved by x from their 200 uA levels, the output into the half-load follows
I_P(V_GP0 + x, out) - I_N(V_GN0 + x, out) = (out - VDD/2) / 250 ohm. The stage's gain g(x) = |d out / d x| is
smallest at cross-over, where only the quiescent gm of both devices acts, and grows with the current of the
device that conducts. At tt it varies by a factor of 2.64 over +/-0.75 V. The stage's own harmonics come from
this static transfer driven by a sine at its gates.

## Signal loop and distortion

T(f) is the return ratio -v(out)/v(fb) of the pm bench. Its unity-gain frequency and phase margin are the
model's pm, found by gleq/measure/pm.py, the same code that reads the pm bench's loop gain. The closed-loop harmonics are

    H_k,closed = H_k,local x (A / |H_1,local|)^k / |1 + T(k f0)|

where H_k,local is harmonic k of the signal deck's transient, which carries the output stage, both EAs, stage
B and the local loop through Cc1, Cc2p and Cc2n with their nulling resistors into the bridge load, and A is the
wanted peak of one half. Stage1's pair, Rin and Rf are in that deck too, but carry a few millivolts only. 3 Vpp differential is 0.75 V peak a half. The power law takes the small difference
between the transient's amplitude and A out. The halves are the same circuit at a corner, so the differential
output keeps the odd harmonics and loses the even ones, and THD is the sum of H_3, H_5, H_7 and H_9 in power.

Dividing the output stage's own harmonics by |1 + T| alone (model_naive_thd_dbc) gives -52.1 dBc at tt, 26 dB
above the transistors, as the design review predicted: the local loop's suppression is missing there.

## Quiescent-current loop

The loop is a sampled system at 2 MHz. At each clock edge each comparator reports whether its device's current
exceeds its trip (I_P = Iq + dI/2 and I_N = Iq - dI/2, where dI is the output offset's current into the
half-load), and the detector model advances its registers exactly as rtl/gleq_pd.sv does: two-flop
synchronisers, three clocks of waiting plus one after each pulse, FAST steps after reset with ACQ, the halving
gears at reversals, and the 130 us acquisition timer. The pump moves HOLD by 0.5 mV a clock (fine) or 8 mV a
clock (fast) within HOLD's compliance of 0.2 V to VAG. Iq follows

    Iq = max(Iq_preset x exp(S x (HOLD - HOLD_preset)), 100 uA),    S = k x d ln(Iq) / d VCORR

through a first-order lag of 1 / (2 pi f_unity), the main loop's response. The 100 uA floor stands for the error
amplifiers' minimum-current clamps. The pump's steps are the cells' design values (10 nA and 160 nA into 10 pF),
not a block run.

## Offset and noise

Offsets use A_vt of 7 mV um (hv NMOS) and 4.5 mV um (hv PMOS) over sqrt(W L), with each pair's load scaled by
its gm over the pair's gm from the signal deck's operating point. One half's output offset is stage1's times the
noise gain 1 + 27/19, the differential offset sqrt(2) times that. The open-loop Iq spread is
d ln(Iq)/d VCORR times both EAs' offsets. The trips' spread combines each sense device against its output device
(at gm/ID from the stage deck) and each reference against its bias diode.

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the clocked
loop is an estimate from .noise: the signal deck's closed-loop output noise (stage1, both EAs, the core, the
resistors and the bias) plus the buffer's noise at VCORR carried to the output by VCORR's closed-loop transfer,
with HOLD held. The pump's steps are a deterministic ripple of one fine step, not counted as noise. Both halves
are taken as uncorrelated, so the differential density is sqrt(2) times one half's.

## Figures

From `signoff sim signoff/gleq.toml model --corner C` at each corner on 95c40a0 (the model run of `make model-records`),
with the extracted gleq_core and the other blocks from their schematics. Transistor figures are from the same
run's THD run, or from the README's table where named.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| thd_model_dbc, 10 kHz, 3 Vpp | -77.67 | -72.29 | -81.22 | -82.33 |
| thd_tran_dbc (transistors, same run) | -76.59 | -70.90 | -79.94 | -81.19 |
| thd_err_db (limit +/-3 dB at tt) | -1.08 | -1.40 | -1.28 | -1.14 |
| model_naive_thd_dbc, without the local loop | -50.23 | -47.31 | -51.28 | -53.12 |
| loop gain at 10 kHz; at 30 kHz (dB) | 40.16; 30.61 | 37.29; 27.73 | 40.94; 31.40 | 42.98; 33.44 |
| model_pm_deg, 250 ohm (pm bench: PMBENCH) | 75.19 | 70.77 | 88.59 | 77.16 |
| model_ugf_mhz (pm bench: UGFBENCH) | 0.84 | 0.56 | 1.13 | 1.23 |
| gain variation of the output stage over +/-0.75 V | 2.64 | 2.72 | 2.51 | 2.57 |
| trips, P and N (uA; core bench iq_trip 197.61 to 202.61) | 197.18, 203.46 | 199.49, 204.23 | 197.78, 202.13 | 199.33, 203.86 |
| Iq at the preset, open loop (uA) | 197.87 | 191.87 | 198.25 | 205.42 |
| model_settle_us after reset; final Iq (uA) | 0; 197.87 | 10.0; 200.52 | 0; 198.25 | 14.5; 202.10 |
| model_reach_us from HOLD +/-0.3 V (reach bench at tt: 127.23) | 119.5 | 121.0 | 120.0 | 120.5 |
| differential offset, 3 sigma (mV; offset_mc: -3.71 to 5.01 over 30 samples) | 5.14 | 5.22 | 5.01 | 5.02 |
| open-loop Iq at +/-3 sigma (uA, floor at the clamps) | 100 to 35,368 | 100 to 14,449 | 100 to 62,696 | 100 to 71,633 |
| trip spread, 3 sigma (%) | 7.46 | 6.22 | 8.28 | 8.65 |
| output noise at 10 kHz, differential (nV/rtHz, estimate) | 76.3 | 96.3 | 63.5 | 59.9 |
| integrated output noise, 100 Hz to 100 kHz (uV rms, estimate) | 23.6 | 30.3 | 19.4 | 18.3 |

Against the runs of 25139c8, before Cc1 and Rc1 were resized for the hot corners (doc/failures.md), the THD, the
loop gain, the phase margin, the unity gain, the noise and model_settle_us moved; every other figure moved by 0.01
or less in its last digit.
At tt the model bench took 5.45 CPU-minutes of its children in the whole run of da0338b, most of it the
transistor THD run with its 10 ns steps.

## Records

`make model-records` (outside CI, after `make layout`) runs the model bench at each corner, then
`python -m gleq.model.sweep` on that run's header and netlist, which repeats the signal deck at 3 to 60 kHz
(3 Vpp) and at 0.5 to 3.5 Vpp (10 kHz), and `python -m gleq.model.powerup` on the tt parameters. Each writes a CSV
and a plot into doc/; a failed point stays in the CSV with its reason.

Model THD, 3 Vpp differential (doc/model_thd_CORNER.csv and .png; every point ran):

| corner | 3 kHz | 10 kHz | 30 kHz | 45 kHz | 60 kHz | 0.5 Vpp, 10 kHz | 3.5 Vpp, 10 kHz |
|---|---|---|---|---|---|---|---|
| tt | -84.37 | -77.67 | -65.63 | -61.56 | -57.53 | -83.56 | -77.59 |
| ss_hot | -80.31 | -72.29 | -60.04 | -55.73 | -51.43 | -79.38 | -72.32 |
| ss_cold | -87.78 | -81.22 | -69.30 | -65.43 | -61.42 | -85.45 | -81.05 |
| ff_cold | -87.24 | -82.33 | -70.46 | -66.53 | -62.59 | -87.28 | -82.16 |

THD rises by about 25 dB a decade above 10 kHz, as the main loop's gain falls. The model puts THD above -60 dBc
from about 51 kHz at tt (-57.53 dBc at 60 kHz) and just above 30 kHz at ss_hot (-60.04 dBc at 30 kHz). The specification's limit
holds at 10 kHz, where the worst corner, ss_hot, has 12.3 dB of room on the model and 10.9 dB on transistors.

1,000 power-ups at tt with seeded draws of both EAs' offsets, both trips and the output offset (doc/model_powerup.csv
and .png, seed 1): none failed to converge, the time to within 5% of the final Iq after reset was 26.0 us at the
median and 98.0 us at most, and the final Iq lay between 185.8 and 216.8 uA (`make model-records` on 95c40a0). The transistors' mismatch
run gives 191.25 to 212.75 uA over 30 samples.

![model THD at tt](model_thd_tt.png)

![power-ups](model_powerup.png)

## Planted fault 2

tests/faults/cc1_quarter.patch draws Cc1 at a quarter of its area (40.8 um square, 2.5 pF). It is the [[fault]]
cc1_quarter of signoff/gleq.toml, aimed at the project row pm_tt (the locked row pm at tt alone, so that the
fault reruns one pm run). On a patched copy of 95c40a0 at tt (`signoff sim signoff/gleq.toml pm model --corner tt`):

| figure | clean | patched |
|---|---|---|
| pm_deg, pm bench, 250 ohm and no load (row pm: at least 55) | 74.74, 88.53 | 37.68, 41.91 |
| ugf_mhz, pm bench | 0.83, 1.20 | 1.66, 2.35 |
| model_pm_deg; model_ugf_mhz | 75.19; 0.84 | 38.00; 1.69 |
| model loop gain at 10 kHz (dB) | 40.16 | 52.06 |
| thd_model_dbc; thd_tran_dbc; thd_err_db | -77.67; -76.59; -1.08 | -87.37; -87.53; 0.16 |

The row pm (and so pm_tt) fails at tt, and the model follows the transistors' margin within 0.4 deg. model_thd stays inside its
window, so the fault is not aimed at it.
