# Layout generator notes (SG13G2, laygo2 + klayout.db)

## What is where
- `src/bias_sizer/layout/tech/`: `kit_layers.py` (layer map parsed from the kit's `sg13g2.lyp`),
  `rules.py` (rule values from the kit DRC table `drc/rule_decks/sg13g2_tech_default.json`),
  `grids.py` (laygo2 placement grid and Metal1..Metal5 routing grids, via specs), `pcells.py`
  (SG13_dev PCell loader and pin reader).
- `src/bias_sizer/layout/cells/`: `draw.py` (Canvas, via stacks, laygo2 object realisation, channel
  router), `resistor_array.py`, `tap_ring.py`, `cdl.py` (schematic lines for the kit LVS reader).
- `src/bias_sizer/verify/`: `run_drc`, `run_lvs`.

## Derived rule values (nm, from the kit table)
Metal1 w/s 160/180 (M1_a/M1_b); Metal2..5 w/s 200/210 (Mn_a/Mn_b); Via1..4 190 cut, 220 space,
lower-metal side enclosure 10 (V1_c) / 5 (Vn_c), end enclosure 50 (V*_c1); contact pitch 340
(Cnt_a+Cnt_b). Routing pitch = max(w+s, via landing 290 + space) -> 470 (M1), 500 (M2..M5);
the laygo2 routing grids use 500 in both directions so a via fits on every crossing.
Tap-ring corner gap = max(Act_b, pSD_b + 2*pSD_c1) = 370. Resistor column pitch = w + 2*Sal_c + Sal_b,
rounded up to the routing pitch.

## laygo2: what worked, what did not
- Worked: OneDimGrid/PlacementGrid/RoutingGrid built by code (no YAML); `RoutingGrid.route()` and
  `.via()` produce the Metal2 tracks and Via1 instances of the channel router (realised into klayout
  boxes by `Canvas.realise`, using the Rect centre line plus its h/v extensions).
- Not used: laygo2's GDS export (wrong units, empty references, ignores transforms - kit-notes);
  laygo2 templates for PCells (a `NativeInstanceTemplate` cannot carry the PCell's real geometry), so
  PCells are instantiated with klayout.db at placement-grid points checked with `PlacementGrid.mn()`,
  and pins are read from the PCell shapes (`device_pins`).
- Drawn with klayout.db on the same grid: via enclosures (laygo2 vias are only references), Metal1
  stubs from device pins to tracks, channel tracks whose pins are off the routing pitch (the router
  falls back to klayout boxes on the same track y), tap rings (merged Metal1 polygons), tie tracks.

## Kit LVS facts found here
- The kit's CDL reader turns only M/R/Q/C/D/L elements into devices; an `X... rppd` line is read as an
  unknown subcircuit and the schematic comes out empty. Use `R a b sub! rppd w= l= b= m=` and
  `R tie sub! ptap1 w= l=` (tap = 2-terminal R-class device with A/P from w*l).
- ptap1 devices in parallel are combined (A/P summed) on both sides.
- An LVS with an empty schematic still "runs": `run_lvs` checks device counts and every cross-ref pair.

## Not done (time)
npn13G2 common-centroid array, MOS mirror/diff pair with gate contacts and guard rings, cmim
generator. Plan for them in the report.
