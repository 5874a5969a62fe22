# Noise attempts

The specification allows 550 uV of hold-phase differential output noise, 1 kHz to 1 GHz at
100 C. With the core drawn `noise` gave 524 uV at tt and 558.7 uV at ff_hot (CI run of the
previous version, Cc = 1.0 pF). The trials below ran on a copy of the ff_hot deck in plain
ngspice with the schematic core (552 uV there), except where the drawn core is named.

| # | Change | Noise, ff_hot | Other effect |
|---|---|---|---|
| 1 | Cc = 1.5 pF (drawn, extracted) | 507 uV (478 at tt, 493 at ss_hot) | `stage20` 0.072 %FS at tt and 0.237 %FS at ss_hot, against 0.045 and 0.061 at 1.0 pF |
| 2 | First stage (pair, tail, cascodes, loads) and Cc both 1.3 times larger | 531 uV | 30 % more first-stage current |
| 3 | Second stage and nulling devices 2 times wider | 543 uV | 200 uA more a side |
| 4 | First-stage loads at L = 0.75 um, replica and cm1 diode with them | 539 uV | less headroom for the loads |

Cc at 1.25, 2 and 4 pF gave 526, 487 and 455 uV on the same deck. The power fits a floor of
about 410 uV plus 370 uV at 1.0 pF that falls as 1/Cc. The floor is noise of the first stage
(pair and loads) above the loop's crossover, which reaches the output through Cc and the second
stage and grows with the first stage's gm, and the gate-current noise that integrates on the
floating top plates below 100 kHz (`doc/notes/amp.md`, Hold noise).

None was kept. Attempt 1 meets the limit with margin, but the slower loop leaves the hold
unsettled at ss_hot, where `stage20` is settling-limited: its error grew from 0.061 to 0.237 %FS.
Scaling the first stage with Cc (attempt 2) keeps the crossover but raises the floor by as much
as Cc lowers the rest. The next step is to lower the floor itself, with less load gm for the
same current (longer or degenerated loads, which needs the headroom that A0 also needs at
ff_hot) together with a moderately larger Cc and first stage.

Best figure: 558.7 uV at ff_hot on the drawn core with Cc = 1.0 pF, the version kept.

On the version with the switching nets of `ota` rerouted, the bottom plates held and the vcn2
shift at 13 um, `noise` reads 530, 541 and 562 uV at tt, ss_hot and ff_hot. The hold switches
add nothing (558.62 against 558.61 uV at ff_hot on the core before). A cascode finger under the
nulling sink, which was tried for the design review's RV5, added 10 uV at ff_hot on the schematic
(551.9 to 562.0 uV) and was taken out, and the vcn2 shift costs about 1.5 uV a micrometre of its
resistor (568.8 uV at 10.9 um, 577.1 uV at 16 um, both with that finger). The circuit's noise is
left for the first-stage rework (design review RD2).
