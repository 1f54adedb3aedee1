# lawn-synapse memcell corner crossings

## 1. Crossings

The five corners of the specification pair a slow process with a low supply and heat, and a fast process with a high supply and cold, each with its own passive corner. The crossings below take the other pairings that the specification's ranges allow. They were run once on the drawn memcell, outside CI, with the window and retention benches, which are the shortest benches that measure the window, the supply and the hold.

| crossing | process | supply | temperature | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 3.0 V | -40 C | wcs |
| ff_hot_low | ff | 3.0 V | 85 C | bcs |
| ss_bcs | ss | 3.0 V | 85 C | bcs |
| ff_wcs | ff | 3.6 V | -40 C | wcs |

The figures below are from the drawn memcell of the re-sized floorplan (3,377.5 um2, the layout of commit 64f22c0, unchanged since), run with `signoff run build/work/crossings.toml --only spec` (signoff 1.6c, 2026-12-24, six cores, 392 s for the spec check) in a working copy with the memcell's layout and `parasitics = "rc"`. That configuration is not committed, because it lives under build/. It holds the four crossings with tt beside them, the window and retention benches and the spice options of signoff/memcell_common.toml, and its rows are those of the specification for these benches, with retention at 85 C as its row asks and once more at the crossing's own temperature. The figures of the first drawing (14,056 um2), which section 3 refers to, are replaced.

## 2. Figures

The figures of that run are listed below with the limits of the specification. The tt column is the same extracted cell at the typical corner.

| row | limit | tt | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| gmax_gmin | at least 4 | 14.7 | 69.8 | 4.49 | 11.6 | 15.4 |
| gmin (uS) | at least 0.01 | 0.913 | 0.208 | 2.26 | 0.787 | 1.05 |
| gmax (uS) | | 13.4 | 14.6 | 10.1 | 9.11 | 16.2 |
| supply (uA) | at most 50 | 32.7 | 34.3 | 30.8 | 30.3 | 37.1 |
| retention at 85 C (%) | at most 2 | 0.380 | 0.236 | 0.507 | 0.279 | 0.494 |
| retention at its own temperature (%) | at most 2 | 0.254 (27 C) | no figure | 0.507 | 0.279 | 0.365 |

Every crossing meets every row of the specification that was run, so no crossing row was added to signoff/memcell.toml. The tightest case is still the window at ff_hot_low. There the fast devices at 85 C lift Gmin to 2.26 uS while the 3.0 V supply lowers Gmax to 10.1 uS, and the ratio of 4.49 is only 12 % above the limit, against 30 % on the first drawing. No corner of the specification combines a fast process with heat, so this crossing is the one to keep in view when the transconductor changes.

The retention run of ss_cold at its own temperature (-40 C) gave no figure. Its operating point did not converge: dynamic and true gmin stepping and source stepping all failed, and signoff voided the run. The retention bench programs its states and sets no hints, and at 85 C the same crossing converged. This is listed as a miss of the extracted cell, for the extracted sign-off (order of work, step 8).

## 3. Convergence of the extracted cell

A first run of this study, on the first drawing, lost its time step at the bias node in the window bench at tt and in the retention bench at ss_cold and ff_wcs. The benches were changed as follows, and every crossing then ran to its end.

- The window, retention and array benches switched P and S with 10 ns edges, and the extracted cell stopped within 30 ns of such an edge. Every bench now uses 100 ns edges.
- The benches fed IBIAS from a bare current source. With 100 ns edges the window run at ff_wcs still stopped, 30 ns into the rise of S. Every bias source of a bench now carries 1 pF to ground, as a bias line does, and that run then reached its end.

That run put the cause in the current tolerance. The extracted IBIAS net is split by resistors down to 1 mohm, and the tolerance of 10 fA (abstol) is finer than a double can resolve across 1 mohm at 1 V (about 0.2 pA). The window run at ff_wcs with 1 pA and no bias capacitor reached its end, and so did the retention run at tt with 0.1 pA. The tolerance stays at 10 fA, because with 0.1 pA or 1 pA the schematic pulse run at ff_cold loses its time step at the bias node (at 6.4 ms and 11.9 ms), so no one tolerance serves both netlists yet. A gmin of 1e-15 S in place of the default 1e-12 S was tried as well. It let the schematic pulse run of one mismatch sample at tt (sample 21, which loses its time step at 11.6 ms with the default) run to its end, and in a second run of this study it changed no figure by more than 2 %, but the retention run of ss_cold at -40 C then stopped at 2.0 ms. The default was kept. The S-edge stress bench later left 4 of its 25 schematic runs stopped with abstol 1e-12 and 4 with reltol 1e-4, against 7 with the project's options, so no tolerance removes the S-edge stop (design review, section 9).

The runs of this section were single `signoff sim` runs of the bench named, at the corner named, on copies of the configuration above that differed only in the option or bench line given.
