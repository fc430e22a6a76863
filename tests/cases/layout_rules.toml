# ------------------------------------------------------------------------------
# layout_rules.toml   drawn cases of the layout rule script
# ------------------------------------------------------------------------------
# Each case is drawn flat into the top cell, or into a placed child cell when
# hierarchical is set. Rectangles are [x1, y1, x2, y2] in um. Figures left out
# of expect must read 0.

[layers]
Activ     = [1, 0]
GatPoly   = [5, 0]
Cont      = [6, 0]
Metal1    = [8, 0]
Metal2    = [10, 0]
pSD       = [14, 0]
Metal3    = [30, 0]
NWell     = [31, 0]
Metal4    = [50, 0]
Metal5    = [67, 0]
TopMetal1 = [126, 0]
TopMetal2 = [134, 0]


# ------------------------------------------------------------------------------
# Latch-up, tie at the origin unless noted
# ------------------------------------------------------------------------------
[[case]]
name          = "latchup_far_edge_19p5"
expect        = { latchup_violations = 0 }
shapes.Activ  = [[0, 0, 1, 1], [18.5, 0, 20.5, 1]]
shapes.pSD    = [[-0.2, -0.2, 1.2, 1.2]]
shapes.Cont   = [[0.42, 0.42, 0.58, 0.58]]

[[case]]
name          = "latchup_far_edge_20p5"
expect        = { latchup_violations = 1 }
shapes.Activ  = [[0, 0, 1, 1], [19.5, 0, 21.5, 1]]
shapes.pSD    = [[-0.2, -0.2, 1.2, 1.2]]
shapes.Cont   = [[0.42, 0.42, 0.58, 0.58]]

# far corner 14 um across and up from the tie corner, 19.80 um away
[[case]]
name          = "latchup_diagonal_19p8"
expect        = { latchup_violations = 0 }
shapes.Activ  = [[0, 0, 1, 1], [13, 13, 15, 15]]
shapes.pSD    = [[-0.2, -0.2, 1.2, 1.2]]
shapes.Cont   = [[0.42, 0.42, 0.58, 0.58]]

# 14.5 um across and up, 20.51 um away, which a square reach would pass
[[case]]
name          = "latchup_diagonal_20p5"
expect        = { latchup_violations = 1 }
shapes.Activ  = [[0, 0, 1, 1], [13.5, 13.5, 15.5, 15.5]]
shapes.pSD    = [[-0.2, -0.2, 1.2, 1.2]]
shapes.Cont   = [[0.42, 0.42, 0.58, 0.58]]

[[case]]
name          = "latchup_nplus_in_nwell"
expect        = { latchup_violations = 0 }
shapes.Activ  = [[0, 0, 1, 1], [50, 50, 52, 52]]
shapes.pSD    = [[-0.2, -0.2, 1.2, 1.2]]
shapes.Cont   = [[0.42, 0.42, 0.58, 0.58], [50.92, 50.92, 51.08, 51.08]]
shapes.NWell  = [[48, 48, 54, 54]]

[[case]]
name          = "latchup_tie_without_contact"
expect        = { latchup_violations = 1 }
shapes.Activ  = [[0, 0, 1, 1], [5, 0, 7, 1]]
shapes.pSD    = [[-0.2, -0.2, 1.2, 1.2]]

[[case]]
name          = "latchup_pplus_in_nwell_is_no_tie"
expect        = { latchup_violations = 1 }
shapes.Activ  = [[0, 0, 1, 1], [5, 0, 7, 1]]
shapes.pSD    = [[-0.2, -0.2, 1.2, 1.2]]
shapes.Cont   = [[0.42, 0.42, 0.58, 0.58]]
shapes.NWell  = [[-1, -1, 2, 2]]

[[case]]
name          = "latchup_two_far_areas"
expect        = { latchup_violations = 2 }
shapes.Activ  = [[0, 0, 1, 1], [40, 0, 42, 1], [0, 40, 1, 42]]
shapes.pSD    = [[-0.2, -0.2, 1.2, 1.2]]
shapes.Cont   = [[0.42, 0.42, 0.58, 0.58]]

# gate across a far transistor, which stays one area
[[case]]
name           = "latchup_gate_counts_once"
expect         = { latchup_violations = 1 }
shapes.Activ   = [[0, 0, 1, 1], [30, 0, 34, 1]]
shapes.pSD     = [[-0.2, -0.2, 1.2, 1.2]]
shapes.Cont    = [[0.42, 0.42, 0.58, 0.58]]
shapes.GatPoly = [[31.9, -0.3, 32.1, 1.3]]


# ------------------------------------------------------------------------------
# Wide-metal spacing on Metal1 (0.22 beside 0.3, 0.6 beside 10 um)
# ------------------------------------------------------------------------------
[[case]]
name          = "metal1_space_0p23"
expect        = {}
shapes.Metal1 = [[0, 0, 0.5, 5], [0.73, 0, 0.93, 5]]

[[case]]
name          = "metal1_space_0p21"
expect        = { wide_space_violations = 1, wide_space_metal1 = 1 }
shapes.Metal1 = [[0, 0, 0.5, 5], [0.71, 0, 0.91, 5]]

[[case]]
name          = "metal1_narrow_lines_0p2"
expect        = {}
shapes.Metal1 = [[0, 0, 0.28, 5], [0.48, 0, 0.76, 5]]

[[case]]
name          = "metal1_short_run"
expect        = {}
shapes.Metal1 = [[0, 0, 0.5, 5], [0.71, 2, 0.91, 2.9]]

[[case]]
name          = "metal1_run_1p0"
expect        = {}
shapes.Metal1 = [[0, 0, 0.5, 5], [0.71, 2, 0.91, 3]]

[[case]]
name          = "metal1_run_1p05"
expect        = { wide_space_violations = 1, wide_space_metal1 = 1 }
shapes.Metal1 = [[0, 0, 0.5, 5], [0.71, 2, 0.91, 3.05]]

[[case]]
name          = "metal1_width_0p3"
expect        = {}
shapes.Metal1 = [[0, 0, 0.3, 5], [0.51, 0, 0.71, 5]]

[[case]]
name          = "metal1_width_0p31"
expect        = { wide_space_violations = 1, wide_space_metal1 = 1 }
shapes.Metal1 = [[0, 0, 0.31, 5], [0.52, 0, 0.72, 5]]

[[case]]
name          = "metal1_notch"
expect        = { wide_space_violations = 1, wide_space_metal1 = 1 }
shapes.Metal1 = [[0, 0, 0.5, 5], [0.71, 0, 1.21, 5], [0, 0, 1.21, 0.5]]

# both lines are wide, so the space is found from either side
[[case]]
name          = "metal1_two_wide_lines"
expect        = { wide_space_violations = 1, wide_space_metal1 = 1 }
shapes.Metal1 = [[0, 0, 0.5, 5], [0.71, 0, 1.21, 5]]

[[case]]
name          = "metal1_plate_0p59"
expect        = { wide_space_violations = 1, wide_space_metal1 = 1 }
shapes.Metal1 = [[0, 0, 12, 12], [12.59, 0, 12.79, 12]]

[[case]]
name          = "metal1_plate_0p61"
expect        = {}
shapes.Metal1 = [[0, 0, 12, 12], [12.61, 0, 12.81, 12]]

[[case]]
name          = "metal1_plate_0p59_run_9"
expect        = {}
shapes.Metal1 = [[0, 0, 12, 12], [12.59, 0, 12.79, 9]]

[[case]]
name          = "metal1_plate_9_wide_0p59"
expect        = {}
shapes.Metal1 = [[0, 0, 9, 12], [9.59, 0, 9.79, 12]]

[[case]]
name          = "metal1_space_0p21_in_child_cell"
hierarchical  = true
expect        = { wide_space_violations = 1, wide_space_metal1 = 1 }
shapes.Metal1 = [[0, 0, 0.5, 5], [0.71, 0, 0.91, 5]]


# ------------------------------------------------------------------------------
# Wide-metal spacing on Metal2 to Metal5 (0.24 beside 0.39, 0.6 beside 10 um)
# ------------------------------------------------------------------------------
[[case]]
name          = "metal3_space_0p25"
expect        = {}
shapes.Metal3 = [[0, 0, 0.5, 5], [0.75, 0, 0.95, 5]]

[[case]]
name          = "metal3_space_0p23"
expect        = { wide_space_violations = 1, wide_space_metal3 = 1 }
shapes.Metal3 = [[0, 0, 0.5, 5], [0.73, 0, 0.93, 5]]

[[case]]
name          = "metal3_narrow_lines_0p2"
expect        = {}
shapes.Metal3 = [[0, 0, 0.38, 5], [0.58, 0, 0.96, 5]]

[[case]]
name          = "metal3_short_run"
expect        = {}
shapes.Metal3 = [[0, 0, 0.5, 5], [0.73, 2, 0.93, 2.9]]

[[case]]
name          = "metal3_plate_0p59"
expect        = { wide_space_violations = 1, wide_space_metal3 = 1 }
shapes.Metal3 = [[0, 0, 12, 12], [12.59, 0, 12.79, 12]]

[[case]]
name          = "metal3_plate_0p61"
expect        = {}
shapes.Metal3 = [[0, 0, 12, 12], [12.61, 0, 12.81, 12]]

[[case]]
name          = "metal2_space_0p23"
expect        = { wide_space_violations = 1, wide_space_metal2 = 1 }
shapes.Metal2 = [[0, 0, 0.5, 5], [0.73, 0, 0.93, 5]]

[[case]]
name          = "metal4_space_0p23"
expect        = { wide_space_violations = 1, wide_space_metal4 = 1 }
shapes.Metal4 = [[0, 0, 0.5, 5], [0.73, 0, 0.93, 5]]

[[case]]
name          = "metal5_space_0p23"
expect        = { wide_space_violations = 1, wide_space_metal5 = 1 }
shapes.Metal5 = [[0, 0, 0.5, 5], [0.73, 0, 0.93, 5]]

[[case]]
name          = "layers_add_up"
expect        = { wide_space_violations = 2, wide_space_metal1 = 1, wide_space_metal3 = 1 }
shapes.Metal1 = [[0, 0, 0.5, 5], [0.71, 0, 0.91, 5]]
shapes.Metal3 = [[0, 0, 0.5, 5], [0.73, 0, 0.93, 5]]


# ------------------------------------------------------------------------------
# Top metals (5 um beside TopMetal2 wider than 5 um over 50 um)
# ------------------------------------------------------------------------------
[[case]]
name             = "topmetal2_space_4p9"
expect           = { wide_space_violations = 1, wide_space_topmetal2 = 1 }
shapes.TopMetal2 = [[0, 0, 6, 60], [10.9, 0, 12.9, 60]]

[[case]]
name             = "topmetal2_space_5p1"
expect           = {}
shapes.TopMetal2 = [[0, 0, 6, 60], [11.1, 0, 13.1, 60]]

[[case]]
name             = "topmetal2_run_45"
expect           = {}
shapes.TopMetal2 = [[0, 0, 6, 60], [10.9, 0, 12.9, 45]]

[[case]]
name             = "topmetal1_has_no_rule"
expect           = {}
shapes.TopMetal1 = [[0, 0, 6, 60], [10.9, 0, 12.9, 60], [20, 0, 20.5, 5], [20.71, 0, 20.91, 5]]
