# Model operating point refused at fast

## Failure

In the first CI run with the trim, the model bench exited at fast with "no operating point: The iteration is not making good progress", so model_f0_error and model_dynamic_range had no value there.

## Cause

The bench solves the channel again with the loop OTAs moved by ±3 sigma of offset. In one of those cases (xlp at +3 sigma, xfb at −3 sigma) the solver reached a point where the currents at BP and LP balance to 1e-25 A, but could not meet its step tolerance of 1e-13 in floating point, and ciegm/model.py took its status alone as the verdict.

## Fix

The operating point is now judged by the current left at BP and LP, at most 1e-18 A (OP_RESIDUAL_A), whatever the solver's status. tests/test_model.py holds both sides: a stalled solver at an exact balance is accepted, and a point with current left is refused. The model bench at fast then gives f0 within 0.0099 % of the transistors' (extracted cells, CI run that the README gives).
