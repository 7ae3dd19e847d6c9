# Trials of the unit's sign-off time

The record of how the trials in "Verification run time", section "Unit sign-off time", were run.
Nothing here is run by CI or by `make test`, and the scripts have no tests of their own: they
only edit a deck that signoff wrote, run ngspice on it and run the bench's own post script, whose
figures the project's tests cover. The CPU-seconds that the page gives are sums of the `cpu`
lines of `result.txt`, added with awk.

## What the trials start from

`signoff run signoff/mixer_unit.toml` at ab70c96, on a build of that commit, leaves a run folder
for every bench, corner and sample in `build/signoff/mixer_unit/spec/BENCH/CORNER`, and the
`.spiceinit` that signoff gives ngspice in `build/signoff/mixer_unit/spice`. ngspice must read
that start-up file (`set ngbehavior=hsa` among others): without it the same seed draws another
mismatch sample, and a rerun of `tt_sample_17` read -44.1 dBc where signoff's run had read
-39.8 dBc.

    SPICEINIT=build/signoff/mixer_unit/spice tests/cases/unit_time/rerun.sh \
        build/signoff/mixer_unit/spec/lo_feedthrough/ff_hot build/unit_time/lo_feedthrough/ff_hot \
        tests/cases/unit_time/edits/step20.sed

## The edits

| Edit | Change to the deck | Trial |
|---|---|---|
| `rusage.sed` | none; ngspice prints its time-point counts | the decks as signed off at ab70c96 |
| `step20.sed` | largest step 20 ps | 20 ps with KLU's default pivot tolerance |
| `step20_pivrel.sed` | largest step 20 ps, `pivrel=0.1` | the change taken for three decks |
| `pivrel.sed` | `pivrel=0.1` | the two-tone deck as taken |
| `sparse_step20.sed` | largest step 20 ps, ngspice's default solver | Sparse against KLU |
| `two_tone_frame16.sed` | tones on steps of 915 MHz / 16, 21 LO periods | the array's two-tone frame, not taken |
| `two_tone_frame16_settle4.sed` | as above with four settling periods | the frame's cause, at tt |

The two frame trials need a post script for the shorter frame: apply
`edits/two_tone_frame16_post.sed` (or `two_tone_frame16_settle4_post.sed`) to a copy of
`benches/two_tone.py` in a second tree that links this project's `comseg`, and give that tree as
`ROOT`.

`compose_leak_zero.sh` runs `benches/leak_zero.sp` with the header, seed and cells of a run
folder of the LO feedthrough deck, which is how the mismatch deck was compared with the
feedthrough deck sample by sample before it had a bench of its own.

The per-bench table of the page came from `rerun.sh` with no edit on every run folder of the
runs at ab70c96 and 35ecb9b, eight at a time with `xargs -P 8`, and from the tt folders one at a
time.
