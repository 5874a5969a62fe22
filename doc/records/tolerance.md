# Tolerance study

`stage20` and `stage5` run at reltol 1e-3, set by their parameter `tolerance`, while every
other bench keeps the 1e-4 of `signoff/mdac.toml`. At 1e-3 a stage run takes about 40 % less
time: in the runs below, beside other work on the machine, stage20 took 283 to 327 s a corner at
1e-3 and 467 to 519 s at 1e-4, and stage5 175 to 201 s against 252 to 298 s. Both benches ran at every corner
at 1e-3 and at a tenfold tighter 1e-4 with `make tolerance JOBS=2` on the tree of commit 463f9fa
with the changes that followed it in the same session (the sequencer's `ready` and `code` fixes,
which touch no analog phase). The 1e-3 half ran as the first command of the target, and the 1e-4
half by its second command on its own, because the first stopped the target with a missed row;
the target now runs both regardless.

Every judged settling figure moved by less than 0.0003 %FS, against the 0.005 %FS that the study
allows. The 1e-4 figures are those of the clean-clone CI run of 7b69cf3 to every digit.

| Bench | Corner | err_pct 1e-3 / 1e-4 | fs_err_pct 1e-3 / 1e-4 | offset_pct 1e-3 / 1e-4 | spread_pct 1e-3 / 1e-4 | Largest move of a judged figure |
|---|---|---|---|---|---|---|
| stage20 | tt | 0.04451 / 0.04460 | 0.04451 / 0.04460 | 0.02280 / 0.02282 | 0.02554 / 0.02563 | 0.00009 |
| stage20 | ss_cold | 0.04051 / 0.04072 | 0.04003 / 0.04020 | 0.01949 / 0.01952 | 0.02519 / 0.02538 | 0.00021 |
| stage20 | ss_hot | 0.06123 / 0.06136 | 0.06123 / 0.06136 | 0.02009 / 0.02011 | 0.04627 / 0.04641 | 0.00014 |
| stage20 | ff_cold | 0.04197 / 0.04203 | 0.04197 / 0.04203 | 0.02574 / 0.02575 | 0.01920 / 0.01927 | 0.00006 |
| stage20 | ff_hot | 0.11490 / 0.11498 | 0.11477 / 0.11484 | 0.03369 / 0.03372 | 0.09825 / 0.09830 | 0.00008 |
| stage5 | tt | 0.03544 / 0.03546 | 0.03544 / 0.03546 | 0.02455 / 0.02456 | 0.02136 / 0.02138 | 0.00002 |
| stage5 | ss_cold | 0.02847 / 0.02859 | 0.02847 / 0.02859 | 0.01980 / 0.01984 | 0.01622 / 0.01634 | 0.00011 |
| stage5 | ss_hot | 0.04378 / 0.04381 | 0.04378 / 0.04381 | 0.02498 / 0.02500 | 0.03664 / 0.03668 | 0.00004 |
| stage5 | ff_cold | 0.03430 / 0.03433 | 0.03430 / 0.03433 | 0.02700 / 0.02701 | 0.01415 / 0.01418 | 0.00003 |
| stage5 | ff_hot | 0.06813 / 0.06817 | 0.06813 / 0.06817 | 0.03775 / 0.03777 | 0.05872 / 0.05879 | 0.00004 |

The overrange conversion, printed and not judged, moved by up to 0.0011 %FS (0.2761 against
0.2750 %FS at ss_hot), where the output clips.

The sub-ADC's `thresholds` bench was tried at 1e-3 as well (two samples at tt). Sample 2 stopped
with "Timestep too small" at the reference node, so `thresholds` stays at 1e-4.
