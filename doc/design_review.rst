Design review
=============

This table follows every finding on the plan to its fix and to the test or run that covers it. R0 to R10 are the findings of the plan's design review. S1 to S3 are cases from a second reading of the plan and the specification. A finding whose part is not built yet keeps a row in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R0
     - The reference document's ladder needs the npn13G2 emitters below ground on a 1.2 V supply.
     - blocks every row
     - The PTAT and VBE terms are summed as currents into R2.
     - not built yet (``lucprim:bandgap``)
   * - R1
     - One unit of Q1 against eight of Q2 gives σ(VREF) near 13 mV from the pair alone, against the 1 % spread row.
     - blocks the spread row
     - Q1 and Q2 are 16 and 128 units in one common-centroid array. A1's input pair is 16/8 um.
     - The array is built as ``npn_16x128`` and passes DRC, LVS and the centroid check (``make test``). The Monte Carlo figures are not built yet (``lucprim:bench-mc``).
   * - R2
     - A2 with A1's compensation crosses above its own second pole, with a margin near −15 degrees.
     - blocks the phase-margin row
     - A2 is compensated on its own and probed on VBP4, with a goal of 55 degrees.
     - not built yet (``lucprim:bench-loop``, ``lucprim:goal-pm-a2``)
   * - R3
     - The zero-TC ratio was taken from the constant-current VBE slope, which gives a box TC near 100 ppm/C.
     - blocks the TC row
     - B = 0.575 and A = 3.76, and the trim target is the zero-TC VREF of the tc bench at tt.
     - not built yet (``lucprim:bench-tc``)
   * - R4
     - A 3-bit trim cannot cover both the corner shifts and the mismatch spread with a useful step.
     - degrades margin
     - The range covers the corner shifts with a step of at most 1.5 mV. The trimmed TC under mismatch is reported by ``make mc``.
     - not built yet (``lucprim:trim-table``, ``lucprim:make-mc``); see also S1
   * - R5
     - A start-up figure measured against VREF's own final value passes a block that never starts.
     - blocks the fault check
     - Settling is measured against the working operating point, and the transient's length is printed when VREF never settles.
     - not built yet (``lucprim:bench-startup``, ``lucprim:fault-startup-removed``)
   * - R6
     - Leakage holds VX1 above a voltage start-up threshold in the dead state.
     - degrades margin
     - The detector compares a PMOS copy of the core current with a small NMOS sink.
     - not built yet (``lucprim:cross-corners``)
   * - R7
     - A1's input pair leaves saturation at slow_cold_low with a first-stage load of 0.61 V VSG.
     - degrades margin
     - The first-stage load and M6 are sized for VSG ≤ 0.45 V at ss and −40 C. The op bench prints the input-pair VDS.
     - not built yet (``lucprim:bench-op``)
   * - R8
     - Fault entries named rows that do not exist, and two of them could not fail.
     - blocks sign-off
     - The entries use the locked row names, the loop script prints a failing margin, and the inner nets are labelled.
     - The guard-ring fault is built and caught (``signoff run signoff/primitives.toml``). The other five are not built yet.
   * - R9
     - The hand model's plain ΔVBE slope lies 8 to 9 % below the kit's, and A1's offset gain was taken as A.
     - degrades margin
     - The model adds nf(T) from the model card and uses A + B/ln 8.
     - not built yet (``lucprim:hand-model``)
   * - R10
     - Flicker noise gives about 130 uVrms against the 60 uVrms stretch row.
     - fails a stretch row
     - A schematic study weighs gate area against A1's second pole and the area row.
     - not built yet (``lucprim:bench-noise``)
   * - S1
     - After trim, 0.49 mV of A1 offset (12 ppm/C) and a 0.5 % error between MP5 and MP4 (21 ppm/C) give 24 ppm/C at 1σ and 73 ppm/C at 3σ, so about one part in ten misses the 40 ppm/C row. The tc bench runs nominal devices and no row sees it.
     - blocks the TC row under mismatch
     - The trimmed TC of ``make mc`` must hold 40 ppm/C at 3σ as a row of the project's own configuration. MP4, MP5 and A1's pairs must be sized for it, and the trim range must cover the mismatch it leaves.
     - not built yet (``lucprim:case-tc-mismatch``). The case rests on the plan's own figures and has not been simulated.
   * - S2
     - The charge pump's UP/DN mismatch bench sweeps nominal devices. A 4/1 um NMOS mirror alone spreads by 6.0 % (1σ) at 2 uA, 3.8 % at 10 uA and 2.9 % at 20 uA, which is 9 to 18 % at 3σ against the 5 % row.
     - fails a stretch row under mismatch
     - A fixed-seed Monte Carlo of the mismatch bench must hold 5 % at 3σ over 0.3 to 0.9 V as a row of the project's own configuration, and the pump's mirrors must be sized from it.
     - ``make study-cp-mirror`` (the mirror alone, tt, 27 C, 200 samples, seed 17). The pump is not built yet (``lucprim:case-cp-mc``).
   * - S3
     - VREF is driven by currents into R2 and so has a source resistance near 103 kOhm. A 1 MOhm load pulls it 9 % low, and 100 pF gives a 10 us time constant and about 47 us to settle to 1 %, against the 20 us row.
     - degrades every use of VREF
     - The port table must state the permitted load, MOS gates only and at most 20 pF (2.1 us time constant), and the startup bench must run with that capacitance on VREF. A buffer is needed before any DC load.
     - not built yet (``lucprim:case-vref-load``). The figures are hand calculations from the plan's R2.

Check of the S2 figures
-----------------------

The Monte Carlo spread of S2 was compared with a hand estimate, σ(ΔI/I) = √((gm/I · σ(ΔVth))² + σ(Δβ/β)²). The kit's mismatch parameters give σ(ΔVth) = 3.9 mV·um / √(4 um²) · √2 = 2.76 mV and σ(Δβ/β) = 0.5 % · um / √(4 um²) · √2 = 0.35 % for the pair. gm/I comes from a nominal DC sweep (``designs/cp/mirror_gm.sp``, run by the same target).

.. list-table::
   :header-rows: 1

   * - current
     - gm/I (1/V)
     - hand estimate, 1σ
     - Monte Carlo, 1σ
   * - 2 uA
     - 22.3
     - 6.15 %
     - 5.99 %
   * - 10 uA
     - 13.8
     - 3.83 %
     - 3.75 %
   * - 20 uA
     - 10.6
     - 2.95 %
     - 2.95 %

The two agree within 3 %, which is within the statistical error of 200 samples. Note that the mean output current also lies 7 % (20 uA) to 30 % (2 uA) above the input, because the output drain is held at 0.6 V while the input drain sits at VGS. That systematic error is the pump's own design matter and is not part of S2.
