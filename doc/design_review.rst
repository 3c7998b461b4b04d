Design review of blom-ladder
============================

Each finding of the design review (the plan's review, DR1..DR19; the second review's case;
the review of the built macro, R1..R7) with its failing case, severity, the fix or the reason
for none, and the test or run that covers it. Severity: *high*, a locked row fails or a faulty
part passes the self-test; *medium*, a budget or a figure is wrong but no row fails; *low*, a
record or a convenience. "CI" names the run of ``.ci/run`` on a clean clone of commit 3316cd6, whose figures the
README's Results table gives; other runs are named in the row.
Design failures met on the way, with their causes and fixes, are in docs/failures.md; the
corner crossings outside the locked corners in docs/corners.md.

.. list-table::
   :header-rows: 1
   :widths: 8 26 7 26 33

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run, and its figure
   * - DR1
     - One faulted branch also raises every higher bit's flag, which "the faulted bit's flag and no other" could never pass
     - high
     - Row judges the faulted bit's own flag; the lowest flagged bit names the branch
     - RTL bench, all 16 single-branch faults with their whole flag sets; selftest fault cases 1..3 at three corners; selftest_model (CI: st_clean 0 and st_fault 1 at every case and corner; seq_bench 0 failures)
   * - DR2
     - Bit 0's low trip needs a negative bit current
     - medium
     - Trips measured by adding current on TA or TB; the dead-LSB blind spot is in the datasheet
     - st_threshold, 16 trips at three corners (CI: high trips 1.534..1.5469 LSB, low 1.5268..1.5511 LSB)
   * - DR3
     - TA at 0.3..0.7 V at slow with 128 uA: cascodes leave saturation
     - high
     - Wide-swing cascoded PMOS diode; bit 7's lead-in
     - selftest's lowest TA and TB over the sequence (CI: lowest TB over the sequence 1.4 (slow_fault_case_2) V, lowest TA 1.81 (slow_fault_case_2) V (floor 1.2 V))
   * - DR4
     - Mirror at 1..2 uA leaves 0.07..0.34 LSB of residue in a 15-cycle slot
     - high
     - Slot length grows as the bit's current falls; a short second slot
     - selftest's residue at the strobes; st_threshold at the sequence's timing (CI: worst residue at a strobe 0.0293 (fast) LSB (share 0.05))
   * - DR5
     - A 300 um2 unit: sigma of midscale DNL 0.23..0.29 LSB
     - high
     - Unit 994 um2 (288 um x 3.45 um)
     - dnl with ten seeds a corner; project row dnl_mid_sigma (CI: dnl_mid_sigma 0.14964 LSB (typ, sigma of 10 samples))
   * - DR6
     - AVDD ripple budget did not add up (1.02 mV of 0.8)
     - medium
     - IREF ripple, cascode and output-impedance shares budgeted
     - psrr_avdd at three corners (CI: psrr_avdd 0.08824 mV (slow))
   * - DR7
     - The sequence filled 256 cycles exactly
     - medium
     - At most 240 cycles, counted in the bench
     - st_cycles; the RTL bench's count (CI: 237 cycles)
   * - DR8
     - Transresistance R/2, rhigh 0.62x at fast: offset term triples
     - medium
     - Budget 2 Vos/R <= 0.05 LSB at fast; the offset is measured and counted in every trip. The budget itself is missed with mismatch after three attempts (docs/failures.md F38..F40): open, signoff/pending DR8_offset_budget
     - st_threshold at three corners; project rows st_threshold_high_mismatch and st_threshold_low_mismatch, five samples (CI: trips with mismatch 1.5319..1.6701 LSB (high), 1.4254..1.5806 LSB (low); offsets -2.28..2.12 mV)
   * - DR9
     - A model built from a block's own mismatch draw cannot match the macro's
     - high
     - The model bench measures weights in the whole netlist, same draw
     - model_dnl at three corners; project row model_dnl_mismatch (CI: model_dnl 0.0052 LSB (fast); model_dnl_mismatch 0.0006 LSB (typ sample 2))
   * - DR10
     - Single-unit ladder splits 0.97:1 a stage: 3.9 LSB DNL
     - high
     - Each leg a string of units
     - ladder_blk, project row ladder_split (CI: ladder_split 0.16987 LSB (fast))
   * - DR11
     - A 165 um2 unit misses the random budget
     - high
     - Unit >= 250 um2, L >= 3.45 um
     - as DR5
   * - DR12
     - First split budget unmeetable at bits 7 and 6 together
     - medium
     - One rule, 2^k x split of stage k <= 0.25 LSB
     - ladder_split at three corners; crossings in docs/corners.md
   * - DR13
     - Flipping THS moved the slow diode node: low trip read 1.9..3.9 LSB
     - high
     - One 1.5 uA sink steered between TA and TB; TB equaliser
     - st_threshold's low trips at the second strobe (CI: high trips 1.534..1.5469 LSB, low 1.5268..1.5511 LSB)
   * - DR14
     - VSWH draws 0.65 pC at midscale, not 0.3 pC
     - low
     - Reservoir and regulator sized for the switch and line charge; the reservoir's MOS capacitor 30 devices for the one-size driver (F62)
     - step's vswh_droop_mv (CI: VSWH droop at most 8.887 (fast) mV, back within 1 mV in at most 46.23 (fast) ns; with the one-size driver 22 reservoir devices had drooped 10.951 mV, docs/failures.md F62)
   * - DR15
     - In power-down a path from AVDD into Rset held shut by leakage alone (about 4 uA after milliseconds)
     - high
     - vi_conv: VG pulled to AVDD, the op-amp's output to AVSS, the start-up's pull-up off and its node clamped; IREF, VCAS, VSWH to AVSS; sw_drv's latches reset
     - supply bench, power-down case from the DC operating point (the state the leakage-held nodes reach), project row pd_iavdd at three corners (CI: pd_iavdd 0.023915 uA (fast))
   * - DR16
     - Monitors and loop breaks cannot move into the harness; LVS refuses a drawn loop break
     - high
     - Loop breaks became leaf pins: vi_conv's VX and VXI, cas_bias's FB, joined at the top level through vloop and vfb, which the stability bench opens
     - stability row (both loops' margins; vi_conv's schematic in the macro, signoff/pending leaves_extracted_in_macro); vi_conv_blk and cas_bias's rows on each leaf alone, extracted (CI: stability 72.401 deg (typ))
   * - DR17
     - Wake-up left out the ladder's 300 pF gate line
     - low
     - Counted; measured without a boost: inside 20 us with 9 us to spare
     - wake bench, project row wake at three corners (CI: wake 9.868..10.986 us)
   * - DR18
     - The DVDD power-down figure included the benches' input buffers
     - low
     - The macro's DVDD pin through its own 0 V monitor
     - supply bench, project row pd_idvdd at three corners (CI: pd_idvdd 0.0031273 uA (fast))
   * - DR19
     - The sequencer did not see EN: void flags, a START at half current passes a 3 LSB branch
     - medium
     - st_seq takes EN: START ignored while low and 200 cycles after it rises, a run aborted when it falls, finished flags held
     - RTL bench's EN cases (seq_bench); project rows st_fault_wake and st_cycles_wake, fault case 2 after a wake-up at typ (CI: RTL bench 0 failures; st_fault_wake 1 flag, 237 cycles)
   * - Second review, case 1
     - A signed model DNL gap lets an optimistic model pass
     - high
     - The locked row takes the absolute difference
     - as DR9
   * - R1
     - startup printed settle_us = 0 for a bias chain that never starts
     - high
     - Each final current within 15 % of its design value and the mirror ratios within 2 %, before timing
     - tests/test_startup.py (caught on the old script, docs/failures.md F43); startup at three corners (CI: startup 15.403..15.92 us)
   * - R2
     - step printed settle_ns = 0 for an output that never moves
     - high
     - The step must be 0.1..1.9 LSB before settling is timed
     - tests/test_step.py (caught on the old script, F43); settle at three corners (CI: settle 2.5..3.96 ns)
   * - R3
     - No measurement script had a test
     - medium
     - Every post and command script's measuring part has tests: known answers, both orders, bad inputs
     - tests/run_tests.py in make test (CI: 209 tests passed, 0 failed)
   * - R4
     - psrr printed 0 mV for DVDD (six digits of 0.51 V)
     - medium
     - Vp - Vn less its mean written per case, measured in benches/psrr.py; each run's ripple checked to 100 mV +- 5 %
     - psrr_dvdd at three corners (CI: psrr_dvdd 3.6444e-05..4.6532e-05 mV, printed as numbers)
   * - R5
     - DVSS carried no current; the datasheet called it the logic ground
     - medium
     - Every DVDD gate returns to DVSS (datasheet, Supplies and grounds)
     - psrr third case, project row psrr_dvss at three corners (CI: psrr_dvss 3.2447e-05..4.3993e-05 mV)
   * - R6
     - The review record was a run history, not this table
     - low
     - This table
     - this file
   * - R7
     - make dnl failed on a fresh clone: the model was not built
     - medium
     - Every target builds what it uses
     - .ci/run runs make dnl on a pristine copy of the clean clone, made before anything is built, beside make test (CI: make dnl ran on a pristine copy of the clean clone: dnl_worst_lsb 0.1371 LSB at typ)
   * - R8
     - vi_conv's extracted loop: 51.9 deg, 3.6 dB gain margin at slow; both benches overstated it
     - high
     - Short gain stage, Cc 1.4 pF, Rz 36 kOhm; double injection, benches/loopgain.py (F63, F64)
     - tests/test_loopgain.py; vi_conv_pm, vi_conv_gain_margin (CI: 71.845 deg, 13.171 dB)
