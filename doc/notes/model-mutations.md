# Deliberate bugs of the channel model

## 1 Purpose

The channel model (ciegm/model.py) is held to its equations by tests/test_model.py, whose answers are solved by hand from the node equations of the biquad. Every OTA of those tests has unequal Gm, lag, output conductance, pin capacitances and offset, and the buffer has a gain and an input capacitance of its own, so that a source on the wrong node, a dropped load or a flipped sign moves a figure. The noise of each source (each OTA, R1, R2 and the buffer) is compared with its closed-form white-noise transfer, the operating point with its closed form under offsets and output conductance, and the transient fundamental of linear cells with the small-signal response.

## 2 Check

Each patch in tests/cases/model_mutations plants one bug in ciegm/model.py. `make mutations` copies the tree into build/mutations, applies one patch to each copy and runs tests/test_model.py there. A patch that does not apply, or a copy on which every test passes, fails the target. The target runs outside CI and takes about 1.5 min.

## 3 Results

The table below was copied from build/mutations/table.md of one run of `make mutations` on the tree of this note. Patches 1 to 9 are the bugs that passed the earlier tests, and patches 10 to 12 cover the damping OTA in the transient and the two parts of the model that were added with these tests.

| Patch | Change | Failed tests | First failure |
|-------|--------|--------------|---------------|
| 01_feedback_noise_doubled | The noise current of xfb at BP is twice gm times its input noise | 2 | `test_white_noise_by_hand[feedback]` |
| 02_feedback_output_at_lp | In the transient, xfb sees LP in place of BP as its output voltage | 4 | `test_transient_matches_small_signal[conductance]` |
| 03_forward_noise_at_bp | The noise current of xlp is injected at BP in place of LP | 2 | `test_white_noise_by_hand[forward]` |
| 04_r2_noise_dropped | The 4kTR noise of R2 is left out of the output noise | 8 | `test_white_noise_by_hand[input]` |
| 05_buffer_noise_unsquared | The buffer's noise density is added to the noise power without squaring | 2 | `test_white_noise_by_hand[buffer]` |
| 06_damping_output_at_lp | In the operating point, xq sees LP in place of BP as its output voltage | 4 | `test_operating_point_with_offsets[conductance]` |
| 07_swing_without_offset | The swing table is read at the input without the OTA's offset | 1 | `test_offset_enters_curve_and_table` |
| 08_offset_sign_flipped | The offset is subtracted from the input of the transfer curve | 5 | `test_operating_point_with_offsets[conductance]` |
| 09_buffer_load_dropped | The buffer's input capacitance is left out of the capacitance at BP | 14 | `test_loaded_node_capacitance` |
| 10_damping_output_at_lp_transient | In the transient, xq sees LP in place of BP as its output voltage | 4 | `test_transient_matches_small_signal[conductance]` |
| 11_mirror_branches_swapped | The two input branches are swapped, so the single NMOS diode carries the rising current | 2 | `test_mirror_poles_keep_the_lag` |
| 12_pin_law_of_wrong_pin | The capacitance law at BP takes xq's non-inverting input in place of its inverting one | 2 | `test_pin_capacitance_at_each_node` |

Every patch fails at least one test. Patch 7 is caught only by the direct reading of an OTA with a swing table and an offset, because the tests of the whole channel use tables that do not vary with the input.
