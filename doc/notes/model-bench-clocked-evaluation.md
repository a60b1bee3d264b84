# Model bench evaluated from rest

## Cause

The model bench took every decision as one evaluation from the DC operating point, for the transistor search and for the trim curve that it writes for the model. The controller never evaluates that way. In the search and the reference phase the comparator evaluates on every clock with comp_en high, and each trial takes five decisions back to back. The first evaluation after the comparator has rested sees another threshold than every evaluation on the clocks that follow, so the model and its reference both carried the rested comparator's threshold while the chip runs the clocked one. trim_code_error read 0 or 1 and showed nothing.

With the transistor search evaluated as the controller evaluates it and the curve still taken from rest, the bench shows the fault (`signoff sim signoff/secmask.toml model --corner tt,slow,fast --samples 2`, extracted core, signoff's default seed):

| Die | Clocked transistor code | Model code from the rested curve | trim_code_error |
|---|---|---|---|
| tt 1 | 24 | 26 | 2 |
| tt 2 | 49 | 50 | 1 |
| slow 1 | 26 | 24 | 2 |
| slow 2 | 51 | 57 | 6 |
| fast 1 | 24 | 24 | 0 |
| fast 2 | 45 | 45 | 0 |

On slow die 2 the rested curve puts the threshold at code 32 at −27.5 mV and its step near 1.05 mV, and the clocked one at −12.6 mV with a step near 0.64 mV, the step that the macro's calibration bench sees at slow. The larger step of the model bench, which was put down to the source that the comparator sees, is the rested comparator's.

## Fix

The bench runs one transient for the whole die. The transistor search runs as the controller runs it: two clocks at code 32 in equalize mode with comp_en low, which rises with the first trial, six trials of five clocked decisions with a majority vote, then the k+ and k− searches in reference mode, each decision read after the rising edge that ends its clock. The trim curve and the centring step are bisected on the clocks that follow, one probe a clock, each code first held for one clock at the input of its first probe. V_REF is the mean input held at the start of the later four evaluations of each reference trial, which is what the comparator sees in the reference searches. Every figure is judged at the input held as the evaluation starts, as before.

## Result

With the curve, the centring step and the held V_REF taken from clocked evaluations, model_trim_code is met on the same six dies (`signoff sim signoff/secmask.toml model --corner tt,slow,fast --samples 2`, extracted core): trim_code_error is 0 on four dies and 1 on tt sample 2 and fast sample 2, and k+ and k− agree within one code. The step over codes 24 to 40 is 0.70 and 0.72 mV at tt, 0.62 and 0.64 mV at slow and 0.90 and 0.91 mV at fast. The first of the five decisions of a trial agreed with the majority in every trial of the six searches, which then held comp_en high on the two clocks before the first trial. The controller raises comp_en with the first trial, and the bench now does the same. One run at fast first failed because a pause message on ngspice's error stream landed inside a figure line of the shared log, so the script now keeps the error stream in a file of its own and checks both for errors.

## Run time

A run costs about 210 accepted and 80 rejected time points a clock, mostly at the clock edges. A step limit of 5 ns in place of 1 ns gave the same search on both slow dies at 325 and 334 s against 486 and 492 s of CPU for the search alone. A sound die takes 149 to 151 clocks and 805 to 872 s of CPU, six runs at a time beside other simulations. The rested bench took 311 s on slow sample 2, two runs at a time, so a run now costs about 2.7 times as much.
