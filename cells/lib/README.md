# Layout library

`layout.tcl` holds the Magic Tcl procedures that the layout script of every cell sources. A script runs in Magic from the project's root with `cells/wmf_ref/design.tcl` loaded. It calls `begin_cell NAME` first and `finish_cell` last, and leaves `build/NAME/NAME.gds` with one `.mag` for each device cell beside it.

Coordinates are in um and are snapped to the 5 nm grid. Every device is drawn by the kit's Magic generator for its type, one cell per type and size. A placed device is known by its instance name, with the terminals `S`, `D`, `G` and `outline` for a MOS device and `bottom`, `top` and `outline` for a resistor. Upright MOS devices have S at the left, and turned ones have S at the top.

| procedure | does |
|---|---|
| `begin_cell name` | clears the state of an earlier cell, works in `build/NAME/` and loads the empty top cell |
| `finish_cell` | saves the top cell, writes its GDS and quits Magic |
| `grid value` | um to Magic's internal units of 5 nm |
| `rect layer x1 y1 x2 y2` | paints a rectangle given in um |
| `mid a b` | midpoint of two coordinates |
| `device_cell spec` | draws a device cell from a spec dict (`type`, `w`, `l`, or `type` and `l` for res_*) once and reads its terminals back |
| `turn orient x y` | a point turned as `getcell` turns a cell (0, 90 clockwise, 270) |
| `turn_box orient box dx dy` | a box turned and moved |
| `outline_of spec orient` | outline of a device cell, turned |
| `place inst spec orient x y` | places a device and records its terminals under `inst` |
| `terminal inst key` | box of a placed device's terminal |
| `clear_of net x1 y1 x2 y2` | whether a metal2 lane of a net keeps spacing to the lanes drawn so far |
| `via1 x y` | via1 with its metal1 pad |
| `via2 x y` | via2 with its metal3 pad |
| `wire net inst key ?want? ?drop?` | lists a terminal for a lane to its net's trunk, or to metal1 at x = drop |
| `place_trunks order preferred from to` | places one metal3 trunk for each net of the listed wires, at a preferred x where there is one |
| `via_places inst key` | x and the range of heights where a lane may leave a terminal |
| `lane net inst key ?want? ?drop?` | draws one listed wire as a metal2 lane |
| `draw_trunks` | draws the trunks over the heights of their lanes |
| `trunk_middle net` | middle of a net's trunk, for pins and probes |
| `tap kind x1 y1 x2 y2` | n or p substrate tap with contacts, li and metal1 |
| `ring kind x1 y1 x2 y2` | closed ring of four taps |
| `jog inst key y` | metal1 from a strip to a height, such as a tap's |
| `diode inst` | drain to gate on metal1 |
| `cover inst ?y? ?x?` | metal1 over an upright dummy, reaching a rail at y or x |
| `pin name layer x y ?index?` | label, and port when an index is given |
| `rail_key rail` | the strip of a turned device on the rail side |
| `stack name spec x y rail ?inner_gap?` | series stack of turned devices with its inner nodes joined |
| `rail_clearance spec` | room a stack needs to its rail taps |
| `stack_width spec gap` | width of a stack |
| `output_key insts rail` | the free strip at the end of a stack |
| `stack_right insts` | right edge of a stack |
| `cover_stack insts rail y` | metal1 over a dummy stack, reaching its rail |
| `with_ring rows` | slot rows with a ring of D slots around them |
| `column_stack name spec x y ?gap?` | series stack of turned devices one above another, inner nodes and gates joined |
| `column_height spec gap` | height of such a column |
| `cover_column insts y` | metal1 from a dummy column's end strips to its gates and down to a rail at y |
| `trunk_pad net length` | a trunk drawn to at least length about its middle, for a via3 from above |
| `top_of spec` | top of an upright device, gate via pad included |
| `bottom_of spec` | bottom of an upright device |
| `width_of spec` | width of an upright device |
| `upright_row x y gap inst spec ...` | upright devices side by side with their bottoms at y |
| `row_top inst spec ...` | top of a placed row, gate via pads included |
| `row_width gap spec ...` | width of an upright row |
| `place_cell inst cell x y` | places a cell drawn in `build/CELL/` with its lower left at x y, names the instance, and returns its box |
| `cell_shapes inst` | the paint and labels of a placed cell's own layout, read from its `.mag`, in the top cell's um |
| `cell_pins inst` | the labels of a placed cell, as name to layer, x and y |
| `pin_at pins name` | one pin of such a list, or an error |
| `paint_span inst layer x y` | the height range of a placed cell's metal1 or metal3 at a point (contacts included), or an error |
| `paint_run inst layer x y` | the same range grown by the paint that continues it up and down at that x, for a trunk that Magic split at its vias |
| `via3 x y` | via3 with metal3 and metal4 pads |
| `stack_up x y` | vias from metal1 up to metal4, with a metal3 pad of minimum area |

Procedures keep their state in the globals `top_cell`, `cells`, `devices`, `metal2`, `trunks`, `wires` and `placed`, which `begin_cell` resets.
