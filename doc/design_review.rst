Design review
=============

The plan was reviewed twice by reading, before and during the first design milestone. Each row gives the
failing case, its severity, the fix (or the reason for none) and the test or run that covers it. The status of
each test or run, with the figures it gave, is kept in docs/review.md.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - VCORR on ea_p's (+) input made UP lower both devices' currents, so the Iq loop ran to a rail.
     - fatal
     - VCORR on ea_n's (+), VAG on ea_p's (+).
     - Idle row iq; planted fault 1 (UP and DN swapped) fails it.
   * - R2
     - An NMOS follower put HOLD at VAG + Vgs with body effect, above the pump's compliance at ss_cold.
     - fatal
     - PMOS follower with its n-well at its source and a matched replica for the preset, so HOLD = VAG - abs(Vgs).
     - hold_v in idle; runs started at each end of HOLD's range.
   * - R3
     - Two d_cosim instances of one library share the shim's output table, so half B lost its pulses.
     - fatal
     - One instance, gleq_pd_pair, serves both halves.
     - Idle run with the halves' offsets forced apart.
   * - R4
     - .op left the hold capacitor floating, so the pm bench measured at the wrong Iq.
     - major
     - Idle transient first, its mean HOLD forced by a bench source, EN = 0, then .op and the AC runs.
     - iq_op_ua printed beside the idle figure.
   * - R5
     - The offset-driven load current makes a dead band of +/-6% in which a mixed decision holds.
     - major
     - Stage1 offset halved (pair >= 200 um2); iq_ua is the mean of the PMOS and NMOS currents.
     - iq_mc and offset_mc rows.
   * - R6
     - No working range for both phase margin and loop gain.
     - major
     - Unity-gain 1.2 to 1.5 MHz, V1 pole >= 10x, gm_o/C_L >= 5x, loop gain >= 42 dB at 10 kHz.
     - pm row with both loads; ugf_mhz.
   * - R7
     - A minimum-length 1/20 sense device mismatches by 6% sigma.
     - major
     - Sense >= 20 um2 (N), >= 8 um2 (P).
     - iq_mc row.
   * - R8
     - A 1 mV step and a sample 1 us after the pulse made a limit cycle wider than the 5% band.
     - major
     - Fine step 0.5 mV, decisions >= 1.5 us after a pulse, steps that halve at reversals, EA gain 40 to 46 dB.
     - settle row and iq_ripple_pct.
   * - R9
     - The stated pair area gave 15 mV of offset at 3 sigma.
     - major
     - PMOS pair >= 200 um2 a device, NMOS load >= 200 um2 at gm/ID <= 8.
     - offset_mc row.
   * - R10
     - Output devices sized at ss_cold flat-top near 1.1 V at ss_hot.
     - major
     - 3.3 mA peak at 0.8 V headroom, sized at ss_hot.
     - thd row at ss_hot; row peak (the core's peak current) at ss_hot and ss_cold.
   * - R11
     - A VDDD apart from or later than VDD leaves a shifter latch in a random state, pumping HOLD before reset.
     - major
     - The shifters give PRESET = 1 and UP = DN = FAST = 0 while VDDD is absent.
     - Rows settle_late, settle_late_hold and settle_late_iq (VDDD 20 us late, ss_cold, VDD 3.465 V, VDDD 1.08 V);
       the idle crossing run at that point.
   * - R12
     - During acquisition Iq passes from Iq/10 to 10 Iq, where the main loop's output pole moves tenfold.
     - major
     - The main loop stays stable over that range.
     - Row pm_range (Iq/10 and 10 Iq) at tt and ss_hot; reach rows from the ends of HOLD's range.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - VCORR reaches the output devices through ea_n's open-loop pole, tau = A_ea (Cc2 + Cg) / gm_ea, 10 to 20 us for any sizes that keep the Cc1 loop below the output pole, while the loop decides every 3 us. Fast steps overshoot, and settling from 0.3 V off runs past 200 us.
     - major
     - A lead zero in the attenuator (a capacitor across its upper resistor) placed near that pole, and a low-gain stage B, which shortens the pole itself.
     - Iq step response of one half (docs/review.md); settle row; runs started at each end of HOLD's range.
   * - S2
     - Acquisition can land in the mixed band with the fast step still armed; a later droop then fires an 8 mV step and Iq jumps to about 275 uA.
     - major
     - The step falls to fine 130 us after reset, whether or not a reversal has occurred; a mixed decision gives no pulse. (Falling to fine at the first mixed decision as well was built and removed: while the main loop rings at a very low Iq, mixed states also occur far from the target.)
     - Logic bench (pending): a landing in the mixed band followed by droop.
   * - S3
     - The extracted core never returns to the driver's benches, so a layout that lowers the output pole or shifts Iq ships unseen.
     - major
     - The analog configuration also runs idle, thd and pm on the whole driver with the extracted core in both halves, to the same limits.
     - Pending until the core is drawn.
