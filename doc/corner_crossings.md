# lawn-synapse memcell corner crossings

## 1. Crossings

The five corners of the specification pair a slow process with a low supply and heat, and a fast process with a high supply and cold, each with its own passive corner. The crossings below take the other pairings that the specification's ranges allow. They were run once on the drawn memcell, outside CI, with the window and retention benches, which are the shortest benches that measure the window, the supply and the hold.

| crossing | process | supply | temperature | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 3.0 V | -40 C | wcs |
| ff_hot_low | ff | 3.0 V | 85 C | bcs |
| ss_bcs | ss | 3.0 V | 85 C | bcs |
| ff_wcs | ff | 3.6 V | -40 C | wcs |

The run was `signoff run build/work/crossings.toml --only spec` (signoff 1.6c, 2026-12-23, six cores, 14 min wall and 56 min of CPU time), with the benches and spice options of signoff/memcell.toml as committed. That configuration, which is not committed because it names files under build/, held the layout of this commit from `make layout`, its RC extraction by signoff (`parasitics = "rc"`), the schematic of `memcell.drawn_lines()` for LVS, and the four crossings with tt beside them. The memcell was clean in DRC and LVS, at 14,056 um2, in `signoff run build/work/drawn.toml --only drc,lvs,pex`, a configuration with the same layout, schematic and extraction. Retention runs at 85 C at every corner, as its row asks, and was also run at the crossing's own temperature.

## 2. Figures

The figures of that run are listed below with the limits of the specification. The tt column is the same extracted cell at the typical corner.

| row | limit | tt | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| gmax_gmin | at least 4 | 18.4 | 99.4 | 5.21 | 14.9 | 16.5 |
| gmin (uS) | at least 0.01 | 0.294 | 0.0574 | 0.772 | 0.241 | 0.355 |
| gmax (uS) | | 5.42 | 5.71 | 4.02 | 3.59 | 5.87 |
| supply (uA) | at most 50 | 13.7 | 14.7 | 12.7 | 12.3 | 16.1 |
| retention at 85 C (%) | at most 2 | 1.52 | 1.33 | 1.41 | 1.33 | 1.53 |
| retention at its own temperature (%) | at most 2 | see below | 0.409 | 1.41 | 1.33 | 0.654 |

Every crossing meets every row that was run, so no crossing row was added to signoff/memcell.toml. The tightest case is the window at ff_hot_low. There the fast devices at 85 C lift Gmin to 0.77 uS while the 3.0 V supply lowers Gmax to 4.0 uS, and the ratio of 5.21 is 30 % above the limit. No corner of the specification combines a fast process with heat, so this crossing is the one to keep in view when the transconductor changes.

The retention run of tt at 27 C stopped at its first time point with a time step too small at the bias node of one bench instance. It is no case of the study, whose retention row runs at 85 C, and the same run with an absolute current tolerance of 0.1 pA in place of 10 fA held 0.555 %. Section 3 gives the cause.

## 3. Convergence of the extracted cell

A first run of this study lost its time step at the bias node in the window bench at tt and in the retention bench at ss_cold and ff_wcs. The benches were changed as follows, and every crossing then ran to its end.

- The window, retention and array benches switched P and S with 10 ns edges, and the extracted cell stopped within 30 ns of such an edge. Every bench now uses 100 ns edges.
- The benches fed IBIAS from a bare current source. With 100 ns edges the window run at ff_wcs still stopped, 30 ns into the rise of S. Every bias source of a bench now carries 1 pF to ground, as a bias line does, and that run then reached its end.

The cause lies in the current tolerance. The extracted IBIAS net is split by resistors down to 1 mohm, and the tolerance of 10 fA (abstol) is finer than a double can resolve across 1 mohm at 1 V (about 0.2 pA). The window run at ff_wcs with 1 pA and no bias capacitor reached its end, and so did the retention run at tt with 0.1 pA. The tolerance stays at 10 fA, because with 0.1 pA or 1 pA the schematic pulse run at ff_cold loses its time step at the bias node (at 6.4 ms and 11.9 ms), so no one tolerance serves both netlists yet. A gmin of 1e-15 S in place of the default 1e-12 S was tried as well. It let the schematic pulse run of one mismatch sample at tt (sample 21, which loses its time step at 11.6 ms with the default) run to its end, and in a second run of this study it changed no figure by more than 2 %, but the retention run of ss_cold at -40 C then stopped at 2.0 ms. The default was kept.

The runs of this section were single `signoff sim` runs of the bench named, at the corner named, on copies of the configuration above that differed only in the option or bench line given.
