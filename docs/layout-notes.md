# Layout generator notes (SG13G2, laygo2 + klayout.db)

## What is where
- `src/bias_sizer/layout/tech/`: `kit_layers.py` (layer map parsed from the kit's `sg13g2.lyp`),
  `rules.py` (rule values from the kit DRC table `drc/rule_decks/sg13g2_tech_default.json`),
  `grids.py` (laygo2 placement grid and Metal1..Metal5 routing grids, via specs), `pcells.py`
  (SG13_dev PCell loader and pin reader).
- `src/bias_sizer/layout/cells/`: `draw.py` (Canvas, via stacks, laygo2 object realisation, channel
  router), `resistor_array.py`, `tap_ring.py`, `cdl.py` (schematic lines for the kit LVS reader),
  `npn_array.py` (common-centroid npn13G2 array, m x Nx=a vs u x Nx=b), `mos_row.py` (MOS mirror / pair rows),
  `cmim.py` (MIM capacitor), `block.py` (netlist reader + row composition and net routing).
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

## Kit LVS facts found for npn / MOS / cmim (measured with the generators' tests)
- `Q c b e sub! npn13G2 we=0.07u le=0.9u Nx=1`: the reader compares the emitter window, so a line
  without `we`/`le` reads as we=le=0 and mismatches. The 4th node is the substrate (`sub!`).
  Separate Nx=1 units in parallel are combined into one device with m=count on both sides.
  Nx is extracted (EmWind count inside one TRANS marker) and compared; parallel units combine only
  at equal Nx (`BJTDeviceCombiner` checks we, le, Nx), so 27 x Nx=1 + 81 x Nx=9 units plus
  Nx=1 and Nx=9 dummies are 4 devices a side; one B unit written Nx=3 in the CDL mismatches.
- The npn13G2 PCell (6.70 x 7.11 um outline, origin at the emitter centre) carries its own
  uncontacted p+ Activ ring; outlines may abut (DRC clean). C = Metal1 bar above the emitter,
  B = Metal1 bar below, E = Metal2 plate (with Via1) over the emitter. Nx=k (kit range 1..10):
  6.70 + 1.85*(k-1) um wide, 7.11 um tall, origin at the first emitter (3.35 um inside the west
  edge, the last one 3.35 um inside the east edge); the C bar (0.44 um tall at k > 1), the B bar
  and the E plate span all k emitters, so `device_pins` needs no change (test_layout_npn).
- `M d g s b sg13_lv_nmos W=<total> L= ng= M=1`: W and L compared, **ng is not** (an ng=2 layout
  matches an ng=1 line of the same W), so wide design devices can be folded freely.
- Bulk nets are separate nets in the kit LVS: NMOS bulk = the substrate `sub!`, joined to VSS only
  through `ptap1` devices (`R tie sub! ptap1 w l`); PMOS bulk = the NWell net, joined to VDD only
  through `ntap1` devices (`R VDD <well> ntap1 w l`). A schematic with B=VSS / B=VDD does not match.
- `C top bottom cap_cmim w= l= m=1`: first node = `mim_top` (TopMetal1), second = `mim_btm`
  (Metal5); the terminals are NOT swapped by the comparer. `pcells.device_pins('cmim')` now returns
  PLUS = TopMetal1, MINUS = Metal5 (it had them the other way round).
- Labels on Metal2.text / Metal5.text / TopMetal1.text are read like Metal1.text (pins).

## Generators added (all DRC 0 on the full deck with --no_density, LVS match; tests plant faults)
- (Superseded by the mixed-Nx array below: `NpnArraySpec(m, u, nx_a, nx_b, ..., rows)`.)
  `npn_array.NpnArraySpec(m, n, a_net, b_net, vss_net, dummy_ring)` -> `npn_array(spec)` returns
  (canvas, CDL, pattern). `cc_pattern(m, n)`: near-square core, A units nearest the centre and
  fill dummies farthest, both in point-symmetric pairs, so A/B centroids coincide for even m (or
  a centre cell); `centroid_error()` reports the residue. Dummy ring of `dummy_ring` cells (C=B=E
  =VSS, in the CDL). Per unit: Metal1 diode strap (C=B) left of the emitter, Metal1 riser from the
  collector bar to +2 um, Via1+Via2 onto a Metal3 column track (A at -0.5 um, VSS at 0, B at +0.5 um
  of the column centre); Via2 from the emitter plate to the VSS column. Columns drop into a Metal2
  channel below the array; VSS track tied to a ptap1 ring. m=2,n=8 (18+24 dummies): DRC 24 s,
  LVS 6 s. m=22,n=8 (198 units + ring, 238 devices): DRC 31 s, LVS 8 s, 0 violations, match.
- `mos_row.MosRowSpec(kind, w_m, l_m, ng, pattern, nets{letter: (d, g, s)}, dummy_net, tap_net)`
  -> `mos_row(spec)`. Separate PCells 0.4 um apart; drawn gate contact per device (GatPoly bar
  over the finger ends at Activ + 0.18 um, contacts at 0.34 um pitch, Metal1 bar = gate pin);
  S/D strips alternate S/D from the left; S/D tracks in a Metal2 channel below, gate tracks
  above; nets in both channels (diode connections, dummy rails) joined by Metal3 columns left of
  the row (`join_channels`). NMOS: ptap1 ring; PMOS: one pSD over the row (separate PCell pSD
  boxes violate pSD.b), ntap1 ring and one NWell over row and ring. `symmetric_pattern(counts)`
  makes mirror-symmetric interdigitation; `row_spec_from_devices()` builds a spec from netlist
  devices (each m unit one instance, widths folded into ng fingers of <= 5 um).
- `cmim.CmimSpec(w_m, l_m, plus_net, minus_net)` -> `cmim(spec)`: PCell plus pin labels.
- `block.read_devices(text, top)`: flattens a SPICE subckt (X calls of kit models and of local
  subckts, M/R/Q/C lines), SI values, 0 V probe sources merge their nets; `device_summary()`.
  `block.compose_block(name, rows, ports)`: copies generated cells (each with its ring) into rows,
  flattens, drops the cells' metal pin texts (keeps TEXT.drawing device markers), reaches each
  cell port at its lowest candidate pin with a via stack and a straight-down Metal3 escape to a
  Metal2 track in the channel under the row, joins nets across channels with Metal3 columns left
  of the block; CDL = the cells' device lines with ports mapped and internal nets prefixed.
  Test: 3-row 5-transistor OTA (tail, pair, PMOS load): DRC 0 (25 s), LVS match.

## laygo2 vs klayout.db in these generators
- laygo2: placement-grid checks of every PCell origin (`Canvas.place`), the m1m2 routing grid
  and `route()`/`via()` where pins fall on the 500 nm pitch (channel tracks of on-grid pins).
- klayout.db: everything with geometry that laygo2 cannot represent: the PCells themselves, gate
  contacts, via stacks with enclosures and minimum-area landing pads (`Canvas.via(stretch=)`), the
  npn column tracks (the PCell's pins are 7.5 nm off the 5 nm grid, so tracks are computed from
  the placement origin), Metal3 escapes / columns, rings, flattening and label clean-up in
  `compose_block`. The PCell pin positions (S/D strip pitch = f(L), npn bars) are not on any
  common routing pitch, so most tracks take the klayout fallback; laygo2 buys little here
  beyond the grid bookkeeping.

## Isolated NMOS (nBuLay)
SG13G2 has an `isolbox` PCell (nBuLay under an NWell ring = isolated p-well; LVS device
`isolbox`, model `.subckt isolbox isosub NWell bn` in diodes.lib). An lv NMOS inside it is legal,
but its bulk then becomes the isolated p-well net and the isolbox is a device that must be in the
schematic (and in simulation, as the diode subckt). `bias_top.sp.j2` has neither, and all its NMOS
bulks are VSS, so the generators keep NMOS in the substrate with a ptap1 guard ring. Adding it
would be an `isolated` option of `mos_row` (isolbox around the row, ptap1 inside tied to VSS with
WELL = the iso net, ntap1 on the NWell ring to VDD) together with isolbox lines in the circuit.
The ntap1 PCell itself draws nBuLay under each tap (kit default); DRC accepts it in the rings.

## What the whole-block (bias_top) layout still needs
- A schematic CDL from the design netlist for LVS (not from the generators): `read_devices()`
  then map X lines to M/R/Q/C, NMOS/npn/resistor substrate node VSS -> `sub!`, PMOS bulk VDD ->
  the NWell net of the row that holds the device, and add the ring tap devices (ptap1/ntap1,
  combined per (tie, well) pair, so total area/perimeter must equal the layout's).
- Device counts of the current hand design (rendered bias_top): 288 npn13G2 (m=32, n=8), 171
  rppd 1 x 18 um + 4 rppd 2 x 21.5 um, 11 rhigh, 33 PMOS, 25 NMOS (some 66.6 um wide, 40 um
  long), 3 cmim (20 and 25.4 um). Large NMOS need folding (`row_spec_from_devices`).
- cmim ports in `compose_block` (Metal5/TopMetal1 -> Via4/TopVia1 stacks down to Metal3) and
  placement of the caps over circuitry; resistor arrays in rows need their chain ends as
  candidate pins (they are in `Canvas.pins`); a multi-row resistor array for 171 segments.
- Rows wider than a few hundred um: the single left Metal3 column per multi-channel net could be
  doubled on the right; supply nets want wider tracks (all tracks are minimum width now).

## Whole block (bias_top) - layout/bias_top.py, check_rings.py, faults.py
- `layout_bias_top(netlist_text, out_gds, logic_side)` -> `LayoutResult` (gds, cdl = schematic CDL
  from the design netlist + layout-only dummies/taps, layout_cdl, bbox_um, area_mm2); also writes
  `<gds>.layout.json` (device outlines, channel tracks, logic ring: used only by layout faults).
  `run_layout(netlist_path, build_dir)`; `schematic_cdl(netlist_text, extra_lines)`.
- Plan from the netlist only: npn array (A = smaller group), one interleaved resistor array per
  (model, w, l) split into cells of <= 72 segments (chains cut on nets `<chain>_j<k>`), one MOS row
  per (kind, w, l) (per hierarchical instance for OTA pairs), cmim with plates brought to Metal3;
  shelf packing; logic-side ptap1 bar on the west edge, strapped to the VSS track.
- Fixes made on the way: tap rings snap their inner box to 10 nm; `mos_row.fold_fingers` picks a
  finger count whose finger width is on the 5 nm grid (36.26 um in 8 fingers was drawn 36.24 um
  -> LVS W mismatch); S/D channel tracks are offered as Metal2 escape pins (short-L devices have
  S/D strips < one Metal3 pitch apart); off-grid channel tracks are as tall as the via pads (M2.b
  notches); `compose_block` serves ports with the fewest escape choices first, Metal2 pins first.
- Sizing must give resistor w/l on the grid and rhigh l >= Rhi.a 0.5 um: the default sizing's
  rb_l = 13.882 um and rsh_w/rsh_l = 2.851/0.256 um give 575 DRC errors (offgrid, Rhi.a, Rhi.f,
  Sal.a, EXTB.a) that the layout cannot fix without breaking LVS. tests/test_layout_top.py renders
  the template with those values snapped (13.88, 2.85/0.5).
- Measured (default sizing, snapped resistors): 361 npn, 284 rppd, 11 rhigh, 58 MOS + dummies,
  3 cmim; 319 x 364 um = 0.116 mm^2 (limit 0.04: the cells alone are 0.066 mm^2, the resistor
  arrays 4 x 146 x 54 um because each cell's two channels carry ~16 tracks); DRC 0 in 75-87 s
  (--mp=4), LVS match (91 combined devices) in 13-19 s, ring check 6 s, generation 2 s.

## Area reduction (Dec 2026) - what changed and what it bought
Measured on the test netlist (tests/test_layout_top.py `netlist()`: saved design.json, resistor w/l
snapped to 10 nm, rhigh l >= 0.5 um), DRC --mp=4, generation ~1-2 s.
- Start: 319 x 364 um = 0.117 mm^2 (cells alone 0.059).
- Resistor arrays (`resistor_array.py`, rewritten): multi-row arrays (`pattern` rows split by
  `/`, boustrophedon chain order), minimum column pitch w + 2*Sal_c + Sal_b on 10 nm (1.82 um
  for w = 1 um, was snapped to 2.0), odd rows shifted half a pitch, channels shared between rows,
  serpentine chains: consecutive segments alternate orientation so each joint is one local Metal2
  strap; straps packed on tracks by the left-edge algorithm (tracks = overlapping joints, not one
  per net); a joint whose heads land in different channels gets a Metal3 join column west of the
  array; chain ends get 2 um Metal2 stubs (escape range); dummies only at row ends, strapped on
  Metal1 to the ptap1 bars (one dummy track in channel 0 joins both bars). One cell per
  (model, w, l); the largest is re-folded to the npn array's height (`fit_largest_res`).
  242 x rppd 1 x 18 um + others: 0.024 -> 0.013 mm^2 (7 interleaved chains still need 7..12
  tracks per shared channel; blocked interleaving or fewer chains per array would cut that).
- MOS: finger width limit 5 -> 12 um (`MAX_FINGER_W_M`, less per-finger overhead: the 22.99 um
  PMOS row went 273 -> 59 um wide), no end dummies on rows that hold one single-unit device
  (start-up/bias devices with no matching partner). MOS rows 0.013 -> 0.008 mm^2.
- MIM caps over the largest resistor array (`place_caps_over`, `compose_block(overlays=)`): caps
  use Metal5/TopMetal1 and Metal3 pads; their Metal3 escapes go first, straight down across the
  array (which has Metal3 only in its west join columns), staggered 1 um so pads never share an x.
  DRC accepts MIM over rppd. Caps that do not fit stay ordinary cells.
- Dummy tags of multi-row arrays are `D<row>_<col>`: bias_top.EXTRA_RE accepts them.
- Result with the Dec 16 02:xx sizing: 249 x 240 um = 0.060 mm^2, DRC 0 (39-54 s), LVS match
  (87 devices, 7 s), rings pass. With the sizing saved at 03:17 (two rppd sizes, a 196 um wide
  PMOS row): 256 x 270 um = 0.069 mm^2 (caps only partly hosted: the largest array is 48 um wide).
- Still wasted (next steps): shelf packing leaves the area above the smaller resistor array
  beside the npn array empty and each shelf has its own full Metal2 channel (one track per net of
  the shelf, ~7 um) plus the west join-column field (~15 um x block height); block channels want the
  same interval packing as the resistor channels; MOS rows of one type could share a ring
  (not done); the npn array (19 x 19 abutted units incl. the 72-unit dummy ring, 0.018 mm^2) is
  at the PCell pitch already: only dropping the ring (-0.0034) or fewer units would shrink it.
- Floor: npn 0.018 + resistors ~0.011 + MOS ~0.008 = 0.037 mm^2 of cells before routing, so
  0.04 needs fewer npn units (e.g. 16 + 128 instead of 32 + 256 diode units: -0.008) and/or
  fewer/shorter resistor segments.
- tests/test_layout_top.py + test_layout_resistor.py: 16 passed (5 min, 2 blocks + faults).

## Routing/packing overhead (Dec 2026, second pass) - block.py / bias_top.py
Measured on the test netlist (tests/test_layout_top.py `netlist()`, design.json of 03:17: 288 npn,
two rppd sizes, 196 um PMOS row), DRC --mp=4 full deck --no_density.
- Start: 255.9 x 270.1 um = 0.0691 mm^2 (cells 0.0394 not counting the hosted caps; ~0.030 of
  channels, join-column field and empty shelf space).
- Channels share tracks (`compose_block` phase 3): per channel the nets' x spans (escapes + join
  pads, +-145 nm pad / +-360 nm min-area ends) are packed by the left-edge algorithm with a 500 nm
  end gap (> Mn_b, and > the 300 nm margin of the `open_net` fault op). Bottom channel 27 nets ->
  16 tracks, others ~2:1.
- West Metal3 join-column field removed: a net in several channels gets a Metal4 vertical at a
  free x next to the median of its own escapes (>= 500 nm from every escape and pad of the channels
  it lands in, from other verticals overlapping its shelf span, and outside any cell's Metal4 x
  range + 500 nm: only the cmim via stacks use Metal4), Via2+Via3 onto a stretched Metal3 pad on
  each of its tracks. Metal4 over npn/rppd/MOS cells is DRC clean. `west_net="VSS"`: the VSS
  track of the bottom channel runs to x = 0 so the logic-ring strap still meets only VSS.
  Steps 1+2 together: 240.9 x 246.2 um = 0.0593 mm^2 (DRC 0 47 s, LVS match 7 s, rings pass).
- Packer (`bias_top.column_pack`, `best_packing`): shelves of columns; a column is headed by the
  tallest remaining cell that fits the block width, smaller cells are stacked above it in
  sub-rows (`block.Column`), each with a local channel as wide as the column (joined to the shelf
  channel by a vertical inside the column). Block widths from the widest cell to 2x the square
  side are estimated (channel = 3 pitches + nets/2 tracks, nets/1 in narrow stacks); the 4 best
  estimates are composed for real, the smallest wins (~0.6 s each). Caps: keep-out from the
  host's west edge 12 -> 10 um, so all three MIM caps sit over the largest resistor array.
- Result: 224.1 x 225.1 um = 0.0504 mm^2 (cells 0.0385, channels 0.0062 in 8 channels / 53
  tracks, gaps and empty 0.0046, logic ring strip 0.0007). DRC 0 (105 s with two DRCs in
  parallel, ~50 s alone), LVS match 10 s, rings pass, generation 2.6 s.
  Second test sizing (16+128 npn, fewer segments): 204.1 x 196.2 um = 0.0400 mm^2, DRC 0, LVS match.
- Still open: the resistor arrays' own channels (res3 is mostly Metal2 channel between segment rows)
  and ROW_GAP 2 um between cells; 8 interleaved chains per array drive the in-cell track count.
  With the circuit designer's ~150-200 npn units and fewer segments the block should land below
  0.04 mm^2 (the second test sizing already reaches 0.0400).

## Area, third pass (Dec 2026) - folded MOS, over-the-cell routing, annealed packing
Measured on the fixed test netlist of the redesigned circuit (/tmp/layout_helper/bias_top.sp: 288
npn, 128 + 35 + 7 + 4 + 4 rppd, 58 MOS, 3 cmim), DRC full deck --mp=2, generation ~12 s.
- Start: 274.4 x 230.9 um = 0.0643 mm^2 (bbox incl. logic ring); cells 0.050 (MOS 0.0167 alone),
  5 shelf channels of 10..15 Metal2 tracks (~0.0065), 2 um gaps.
- MOS (`mos_row.py`): a pattern may have several rows (`/`, stacked in one ring, nets in several
  channels joined by Metal3 columns left of all rows, `join_channels` for N channels);
  `cc_pattern(counts, rows)`: row R-1-k = row k reversed (point symmetry: every letter's centroid
  is the array centre, odd row counts get a mirror-symmetric middle row); `folded_pattern` for
  counts that cannot be centred (e.g. `DAD/DBD` for two single devices). Devices may be split into
  parallel units (W/units, LVS combines parallel MOS: matched). End dummies are one finger of the
  device's finger width with L = min(L, 2 um) (`DUMMY_L_MAX_M`: a 32.57 um long dummy only cost
  area; the outer gates see the same neighbour). `row_spec_choices` enumerates (units, fingers,
  rows), keeps the variants within `CENTROID_TOL_UM` (1 um) of the best centroid error (matching
  first), then the best area/shape; the OTA input pair (18.79/32.57) became a cross-coupled
  quad `DABD/DBAD`. MOS cells 0.0167 -> 0.0129 mm^2. Tap-ring gap 0.7 -> 0.4 um (MOS, npn,
  resistors; DRC clean), narrow-row device gap 1.5 -> 0.4 um.
- Routing (`block.compose_block`, rewritten): no channels. Every port escapes on Metal3 to a
  Metal4 track that runs over the cells (cells use Metal1..3; the escape x is one where a Metal3
  line across the whole cell misses the cell's own Metal3: MOS/resistor join columns, npn columns
  (npn pins are now the whole Metal2 tracks under the array), cap pads); tracks of all bands share
  one 500 nm y grid and one occupancy map, each (band, net) track inside the y range of the cells
  it serves; nets in several bands are joined by Metal5 verticals (y-aware keep-out from cmim
  upper metal). Short escapes are one pad-wide Metal3 box (no notch, >= Mn_d). Cells are
  `cell_gap` apart: 0.6 um, 1.8 um between two NWell cells (NW.b1).
- Logic-side ring: the VSS label sits on the escape of the west-edge cell whose VSS tap ring the
  bar is strapped to on Metal1 (the ring checker still proves bar -> VSS on Metal1..3; LVS proves
  the rest). Layout faults: `open_net` deletes the vias the escapes land with on the track layer
  (Via3), `short_nets` draws the bar on the metal above the tracks (Metal5 + Via4);
  `layout.json` records `track_layer`.
- Caps: `place_caps_over` takes any resistor or MOS cell as host (first fit from its south-east
  corner) when the cap's pads and their full-height escape lines stay clear of the host's Metal3;
  all three caps sit on the largest resistor array.
- Packing: `column_pack` with real gaps is an accurate estimate (within ~1 % of the composed
  block), so `best_packing` anneals (3 x 1200 steps, seeded) over block width, cell order and the
  cell shapes (3 MOS variants per group, +-1/2 rows for resistor arrays) and composes the 6 best.
- Result: 194.1 x 234.2 um = 0.0455 mm^2 incl. the logic ring (0.0446 without), DRC 0, LVS match
  (107 devices), rings pass, all layout faults apply and are caught. Second test sizing
  (vref055): ~0.047, DRC 0, LVS match.
- Floor: the cells alone are 0.0415 mm^2 (npn array 0.0180 incl. its 72-unit dummy ring,
  resistor arrays 0.0099, MOS cells 0.0129 incl. rings) and the packing reaches ~91 % use, so
  0.04 mm^2 is not reachable with this netlist: it needs fewer npn units (the array is at the
  PCell pitch) or fewer/shorter resistor segments, i.e. a sizing change.

## Area, fourth pass (Dec 2026) - caps over the npn array, shapes, gaps, parallel search
Measured on /tmp/layout_helper2/bias_top.sp (288 npn, 128 + 35 + 7 + 4 + 4 rppd at w = 0.5 um, 4
rppd 2 x 23 um, 58 MOS, 3 cmim 20/36/40 um), DRC full deck --mp=2, area incl. the logic ring.
- Start: 214.5 x 215.0 um = 0.0461 mm^2 (0.0451 without the ring strip). Cells without the caps
  0.0367 mm^2; cap_xc1 / cap_xcg stood as cells (0.0036), cap_xc2 over a MOS row.
- Caps over the npn array (`CAP_HOSTS` += "npn"): the array's Metal3 is only its three column
  lines per unit column (A/VSS/B at -0.5/0/+0.5 um), so the caps' Metal3 pads and straight-down
  escapes fit in the ~5 um lanes between them; the plates (Metal5/TopMetal1) sit over Metal1..3
  only. Kit deck (6_11_mim.drc): MIM.c Metal5 enclosure 0.6, MIM.d TopVia1 enclosure 0.36, MIM.a/f
  width/area; nothing forbids MIM over devices or Metal4 under it. The Metal5 verticals already
  keep out of cap upper metal (y-aware), Metal4 tracks keep `TRACK_KEEP_NM` from the cap via
  stacks. All three caps land on the array: 0.0461 -> 0.0408.
- Largest resistor array (`fit_largest_res`): the fold to the npn height is now one more shape
  for the packer, not a replacement. With 0.5 um segments the channels dominate: 135 x 9 um
  segments are 2780 um^2 in 2 rows, 2810 in 3, 4300 in 9 (the old fit). -> 0.0396.
- Gaps (`block.cell_gap`, rule values from the kit table): two ptap-ringed cells 0.6 -> 0.4 um
  (pSD at the outline: pSD.b 0.31); NWell next to ptap 0.6 (the ntap1 PCell's nBuLay reaches the
  NWell outline: NBL.f 0.50 to P+ Activ); two NWells tied to one block net (`canvas.well_net`,
  set by mos_row; DRC joins wells through ntap + routing, so NW.b 0.62 applies, not NW.b1 1.8)
  1.5 um because of NBL.b (same-net nBuLay space 1.50); other NWell pairs keep 1.8.
  Logic-ring gap 1.0 -> 0.6 um. (0.7 um between same-net wells gave 14 NBL.b errors.)
- npn array core shapes (`npn_array.core_shapes`, `NpnArraySpec.cols`, now `rows`): 17x17 plus the column
  counts within 1.5x of it with <= 3 % fill units (16x18, 18x16, 14x21, 21x14, 12x24, 24x12:
  288 units, 0-6 fill), all common-centroid (A/B centroid error 0), dummy ring as before (the
  ring checker accepts any full rectangle). A host's shapes are offered only where all its caps
  fit (`caps_on_shapes`; `set_cap_positions` moves them for each composed packing).
- Packer: `column_pack(cells, width, order)` precomputes (w, h, well key) per cell
  (`_pack_info`) and spaces groups by `gap_of_keys` (3x faster); `best_packing` runs
  `PACK_RUNS` = 16 seeded annealing runs of 4000 steps (cooling to T0/100) in forked worker
  processes (`PACK_WORKERS` 8; serial where fork is missing) and composes the 6 best distinct
  packings. Between seeds the result spreads ~3 % (0.0383..0.0392), hence many short runs.
  Tried and dropped: a free permutation of the order as the state (worse, 0.039-0.041), columns
  wider than their head (no gain), more MOS shapes (no gain).
- Result: 196.1 x 195.5 um = 0.0383 mm^2 incl. the logic ring (npn 24 x 12 core, caps on it),
  DRC 0 (full deck, 75-89 s at mp=2), LVS match (106 devices), rings pass (26 x 14 npn grid), all 6
  layout faults caught, generation 16-19 s (cells ~5 s incl. 7 npn shapes, search ~7 s on 8 cores,
  6 compositions).
- Floor with this netlist: cells 0.0352 mm^2 in the chosen shapes (npn 0.0182, MOS 0.0122,
  resistors 0.0049) + ring strip 0.0003; the shelf/column packing reaches ~92 % incl. the
  0.4-1.8 um gaps (~2.5 %), so ~0.038 is where this packer stops. Below that needs less cell
  overhead (shared rings for the eight smallest MOS cells: ~0.0007 of cell area for
  ~0.0001 of devices) or a packer that is not shelf-based (the router assumes shelves / columns /
  sub-rows as bands). Other seeds (PACK_SEED 100, 200) give 0.0389 / 0.0392.

## Mixed-Nx npn array (Dec 2026) - m x Nx=1 vs u x Nx=k
Why: the kit's npn13G2 mismatch draws one area factor per instance whatever Nx is (VBE sigma of one
instance 2.64 / 2.62 / 2.63 mV at Nx = 1 / 4 / 8), so Qn can be u wide units instead of m*n narrow
ones. Frozen netlist: build/npn_helper/sizing/bias_top.sp, Q1 = 27 x Nx=1 (va), Qn = 81 x Nx=9 (vq).
- `npn_array.NpnArraySpec(m, u, nx_a, nx_b, a_net, b_net, vss_net, dummy_ring, gap_nm, rows)`;
  `npn_array(spec)` -> (canvas, CDL with Nx per unit, `Pattern`); `Pattern(rows, col_nx)` carries
  the letters and the Nx of every column, `centroid_error_um()` (emitter centroids = outline
  centres), `with_ring()`, `size_um()`.
- Arrangement (`cc_pattern`): column-typed - every column holds one PCell width; with nx_a != nx_b
  the A columns hold A (+ fill) and the B columns B (+ fill), with nx_a == nx_b every column holds
  both (the old Nx=1 scheme, A nearest the centre). `column_counts`: ceil(m/rows) A and ceil(u/rows)
  B columns; both odd has no mirror-symmetric order, so the narrower class gets one more column.
  `column_sequences`: mirror-symmetric orders (the odd class in the middle); the 8 with the closest
  A/B x second moments get the letter assignment, the one with the smallest centroid error wins
  (second-moment mismatch only breaks ties). 27 + 81 in 14 rows has 4 orders: bbbaabbb 0.091 um
  / 1814 um^2 (taken), bbabbabb 0.174 / 1145, babbbbab 0.970 / 545, abbbbbba 1.849 / 3255 (error /
  x^2 mismatch); ranking the second moment first within the 0.25 um tolerance would take bbabbabb
  (a parabolic gradient matters more than 0.08 um of centroid), not done: the brief asks for the
  smallest centroid error. Letters per class point-symmetric: fill farthest first,
  A nearest first, in mirrored pairs; an odd remainder takes the centre cell, else the cell that
  minimises |sum k_d v_d| (closed form, `_odd_cells`). 27 + 81 (both odd, no cell can be the
  centre of both) in 14 rows: fill 1 A + 3 B, error 0.091 um (the best over all odd-cell pairs;
  a farthest-first odd fill, as the old `_pick_symmetric` fallback, gives 1.30 um); 4 + 6 x Nx=4,
  8 + 20 x Nx=5, 1 + 8 x Nx=8, 32 + 256 x Nx=1: 0.
- Dummy ring: ring rows keep each column's Nx (the column's width and Metal3 tracks continue; each
  active unit sees the same unit above/below as inside its column); ring columns are Nx=1: an edge
  unit's nearest foreign emitter is 6.70 um away across the outline whatever the neighbour's Nx,
  exactly as next to an A column inside the core, and Nx=9 side columns would add
  2 x 14.8 um x the array height (~0.0035 mm^2 here).
- Routing unchanged: strap, riser and vias at the first emitter of each unit (bars and plate span
  all emitters); A track -0.5, VSS 0, B +0.5 um of the column's first emitter, so a 21.5 um B column
  leaves a ~20 um Metal3-free lane for cap pads (all 4 caps sit on the array, `CAP_HOSTS`).
- Shapes (`core_shapes(spec, count, centroid_tol_um)`): row counts, smallest array (incl. ring)
  first, outline aspect <= 3, of the 16 smallest those within `CENTROID_TOL_UM` 0.25 um of the best
  error (at -2 mV/K and 1 K/mm, 0.25 um is 0.5 uV of dVBE). 27 + 81 x Nx=9: rows 14, 21, 15, 12,
  11, 18, 22 (errors 0.07..0.17 um; 17, 9, 27 rows at 0.52 um are dropped).
- Plan (`bias_top.npn_groups`): two collector nets, every unit diode-connected with E = VSS, one Nx
  per group in 1..10, A = the smaller emitter count m*nx_a, n = u*nx_b/(m*nx_a) > 1 (no integer
  unit ratio needed); the CDL writes Nx per unit (schematic from the netlist's `Nx=`, dummies from
  their column). `layout.json` gains `npn_array` (bbox, col_nx, rows, centroid_error_um).
- Ring checker check 3 counts devices (merged TRANS markers with their EmWind count = Nx) on a full
  grid of distinct centre x / y (columns of two widths), outer devices on VSS, and the active
  devices per Nx equal to the active npn13G2 lines of the CDL beside the GDS (`--netlist`).
- Measured on the frozen netlist (`bias-sizer --build build/npn_helper layout/drc/lvs/rings`, 8
  cores shared with another session's simulations): 207.0 x 190.2 um = 0.0394 mm^2, npn array
  157.9 x 117.5 um incl. its tap ring and channel (10 x 16 units: core 8 x 14, columns
  9 9 9 1 1 9 9 9, 160 devices, 928 emitters), centroid error 0.091 um; layout 30 s, DRC 0 (full
  deck) 54 s, LVS match (108 devices) 7 s, rings pass 2 s; all 6 layout faults caught.
- Area against the 288 x Nx=1 array on the same netlist (XQ lines replaced by 32 + 256 Nx=1):
  0.0381..0.0383 mm^2 over 4 seeds vs 0.0387..0.0399 (default seed 0.0394). The array itself is
  +0.0006 mm^2 (0.01854 vs 0.01792: odd 27/81 force 4 fill units, 3 of them Nx=9, and a longer
  ring), the packing +0.0004 (estimate 0.0387 vs 0.0377 mm^2; the packer takes the 14-row shape in
  every run). Tried: `NPN_CENTROID_TOL_UM` 1.0 (adds the 0.52 um shapes), `NPN_SHAPES` 12,
  `PACK_SEED` 100/200/300, `PACK_RUNS` 32, `PACK_STEPS` 8000, `PACK_TRIALS` 12: 0.0387..0.0399,
  always the same npn shape; the spread is the packer's seed noise (~3 %), none kept.

## The trim DACs drawn (Dec 2026) - cmos_rows.py, resistor_array.py widths/taps, area.py
The layout, the LVS schematic, the extraction and the benches now all come from the one sized
netlist `build/sizing/bias_top.sp` (the block without the DACs and its area estimate are gone).
- **Ladder.** Resistor arrays are planned per (model, length): the R4 ladder (20 coarse segments
  of three widths, 8 fine ones, all 27.09 um) is one array. A chain whose segments differ in width
  is split into runs of one width (`XR4:1-11`, `XR4:12-18`, `XR4:19-20`, `XR4F`), each a pattern
  letter, interleaved over the rows with end dummies like every other array. `ResArraySpec.widths`
  gives a letter its own width; each column pitch is the least its two neighbours need
  (`column_x_nm`), each segment centred in its column. An inner node that another device uses (a
  TRIMI or TRIMV tap) is a port of the array (`ResArraySpec.taps`): the block router reaches it on
  the joint's Metal2 strap.
- **Switches.** A size group of more MOS than pattern letters (the DACs' 68 transmission-gate and
  inverter devices, all W 0.3 / L 0.13 um, ng 1 as the schematic) is drawn as complementary pairs
  (`<stem>N` / `<stem>P`) in one `cmos_rows` cell per DAC: pairs that share a net nobody else uses
  (a mux node, an inverter's output) share a cell. The NMOS row (mirrored: S/D channel on top, in a
  ptap1 ring) and the PMOS row (S/D channel below, NWell + ntap1 ring) stand column for column; a
  net on several channels is joined by one Metal3 vertical (290 nm wide, as its via pads: a 200 nm
  line between two pads 200 nm apart is an M3.b notch), a port's vertical runs the cell's height
  and is its pin (the block router's escape runs along it). Channel tracks are shared by nets whose
  spans do not overlap; the column order is improved by single-column moves that lower the track
  count (`tree_order`, estimated by `order_cost`: 30 -> 18 tracks over the four channels, each DAC). Each cell: 17 columns, 21.7 x 16.1 um,
  DRC 0, LVS match on its own.
- **Shared MOS channel tracks.** `route_channel(spans=...)`: the MOS rows now also share channel
  tracks between nets whose final extents (join columns, ring ties, 2 um S/D stubs) do not overlap:
  13463 -> 13382 um^2 over the default design's MOS cells.
- **Packing.** `PACK_RUNS` 48 (was 16), `PACK_TRIALS` 8: the block with the DACs measured 0.04006
  (16 runs), 0.04002 (48 runs, 0.4 um column gap), 0.03988 mm^2 (48 runs, 0.3 um column gap).
- **Area by cell group** (`layout/area.py`, written by `bias-sizer layout` to
  `build/reports/area.md`): each cell's outline (its devices and rings), the logic-side ring, and
  the rest of the bounding box as routing and gaps. See the README for the table before and after.
- **Pins on the edge.** Every port is a Metal5 pin on the north or south edge, the nearer one:
  `_edge_pins` in `block.py` runs a Metal5 line from the net's track in its topmost band up (or its
  bottommost band down) to the edge, at a free x found as for a vertical join (other verticals, cap
  upper metal), and labels its end on Metal5 (the kit LVS connects Metal5 text; the ring checker
  now reads Metal4/Metal5 texts too). With every pin on the north edge, VREF's line ran 125 um over
  the block and the extraction read 47.94 dB at 10 kHz and 0.89 % Vref ripple (48.52 dB and 0.53 %
  with the pins inside the block; the supplies' entry points moved as well): VREF now leaves south. The
  logic-side bar used to run 1 um past the block at both ends (the ring helper's corner overhang):
  it now spans the block's height exactly, 224.1 x 176.0 um = 0.03943 mm^2 (was 224.1 x 178.0).
  Measured with `bias-sizer layout/drc/lvs/rings`: DRC 0, LVS match (195 devices), rings pass.
