# OTA

## Design

`ota` (`designs/ota/ota.spice`) is a two-stage Miller OTA. The first stage is an NMOS input pair with a PMOS mirror load, and both pairs are drawn as cross-quad halves. The second stage is a PMOS common-source device M6 with an NMOS current sink M7. The tail M5 and the sink M7 mirror a bias diode on NB that lies outside the cell. The Miller capacitor is a cap_cmim with its bottom plate on OUT, in series with a PMOS triode device MZ whose gate is at VSS. One cell serves as both A1 and A2 of the bandgap, with different parameters.

| port | direction | description |
| --- | --- | --- |
| INP | input | non-inverting input |
| INN | input | inverting input |
| OUT | output | drives PMOS gates only |
| NB | input | gate of the bias diode, an NMOS of the same length as M5 and M7 |
| START | input | held at VDD in operation; low holds the second stage off |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Parameters

| parameter | device | A1 | A2 |
| --- | --- | --- | --- |
| w_input, l_input | M1, M2 (each as two halves) | 40 um, 16 um | 10 um, 16 um |
| w_load, l_load | M3, M4 (each as two halves) | 44 um, 5 um | 12.5 um, 5 um |
| w_tail, l_tail | M5 | 4 um, 8 um | 1 um, 8 um |
| w_drive, l_drive, fingers_drive | M6 | 40 um, 2 um, 4 | 40 um, 2 um, 4 |
| w_sink, l_sink | M7 | 4.55 um, 8 um | 4 um, 8 um |
| w_null, l_null | MZ | 1 um, 1.5 um | 1.5 um, 1 um |
| w_cap, l_cap | CC | 75 um, 75 um (about 8.4 pF) | 75 um, 75 um (about 8.4 pF) |

The defaults of the subcircuit are A1's values. The bandgap passes every parameter to both instances. The bandgap's bias diode is 4/8 um at the core current, so A1's tail carries about the core current and A2's tail a quarter of it. For zero systematic offset the second stage must run at the load's current density, which holds when w_drive / l_drive = 2 · (w_load / l_load) · (w_sink / w_tail), with the tail and the sink at equal lengths. Both instances meet this, A1 through its sink of 4.55 um (20 against 2 · 8.8 · 1.1375 = 20.02). The sizes come from the matching resize (`doc/bandgap.md`, Mismatch), and the capacitances are those of the kit's cap_cmim at about 1.5 fF/um².

## Notes

No finger may be wider than 10 um. The kit's sg13_lv_pmos model gives one wide finger far less current than the same width in fingers (finding D1 of `doc/design_review.rst`, `make study-finger-width`).

The table gives the triode resistance of MZ against 1/gm6, from `make study-ota-null` (`signoff sim signoff/bandgap.toml null --schematic`) on the first schematic, before the matching resize. It was not run again, and A1's second stage now carries 14 % more current through its wider sink.

| corner | A1, MZ (kOhm) | A1, 1/gm6 (kOhm) | A2, MZ (kOhm) | A2, 1/gm6 (kOhm) |
| --- | --- | --- | --- | --- |
| tt | 35.3 | 18.3 | 16.6 | 18.4 |
| slow_cold_low | 78.1 | 19.9 | 37.5 | 20.4 |
| fast_hot_high | 27.2 | 17.1 | 12.6 | 17.0 |

MZ in A2 is sized to 1/gm6 at tt, which cancels the right-half-plane zero there. MZ in A1 is about twice 1/gm6 at tt and four times at slow_cold_low, which moves the zero into the left half-plane below the second pole. With A1's MZ at 2/1 um, that is at 1/gm6, the loop bench gave 53.5, 63.9 and 52.0 degrees at tt, slow_cold_low and fast_hot_high, against the 55 degrees of the phase-margin row. That run was `signoff sim signoff/bandgap.toml loop --schematic` with only A1's w_null and l_null changed. The committed sizes give the margins in `signoff/pending`.

START is the bandgap's start-up detector output DET. While it is low, the PMOS M8 holds the first-stage output X at VDD, so M6 is off and M7 pulls OUT low. M8 is 0.3/1 um and is off in operation, when START is within a few tens of millivolts of VDD.

The cell has no layout and no benches of its own yet. It is simulated only inside the bandgap.
