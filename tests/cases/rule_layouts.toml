# Small layouts with known answers for layout/rules.py
# Boxes are [left, bottom, right, top] in um on [layer, datatype].
# Layers: activ 1/0, psd 14/0, nwell 31/0, metal1 8/0, metal2 10/0,
# metal5 67/0, topmetal2 134/0.

[tie_inside]
about = "N+ 1 um square, tie whose near edge is 19.9 um from the N+ far edge"
boxes = [[1, 0, [0, 0, 1, 1]], [1, 0, [19.9, 0, 20.9, 1]], [14, 0, [19.8, -0.1, 21.0, 1.1]]]
lub_worst_um = 19.9
lub_violations = 0

[tie_outside]
about = "the same tie moved to 20.1 um"
boxes = [[1, 0, [0, 0, 1, 1]], [1, 0, [20.1, 0, 21.1, 1]], [14, 0, [20.0, -0.1, 21.2, 1.1]]]
lub_worst_um = 20.1
lub_violations = 1

[tie_diagonal]
about = "tie 13 um right of and 17 um above the N+ far corner, so 21.4 um away on the diagonal"
boxes = [[1, 0, [0, 0, 1, 1]], [1, 0, [13, 17, 14, 18]], [14, 0, [12.9, 16.9, 14.1, 18.1]]]
lub_worst_um = 21.401
lub_violations = 1

[tie_in_well]
about = "N+ inside an n-well is no substrate N+, so only the ntap-free tie counts"
boxes = [[1, 0, [0, 0, 1, 1]], [31, 0, [-1, -1, 2, 2]], [1, 0, [40, 0, 41, 1]], [14, 0, [39.9, -0.1, 41.1, 1.1]],
         [1, 0, [30, 0, 31, 1]]]
lub_worst_um = 10.0
lub_violations = 0

[metal1_wide_clear]
about = "0.5 um Metal1 line, 5 um run, neighbour 0.23 um away"
boxes = [[1, 0, [0, 0, 1, 1]], [1, 0, [2, 0, 3, 1]], [14, 0, [1.9, -0.1, 3.1, 1.1]],
         [8, 0, [0, 0, 0.5, 5]], [8, 0, [0.73, 0, 0.93, 5]]]
wide_space_worst_um = 0.23
wide_space_violations = 0

[metal1_wide_close]
about = "the same neighbour 0.21 um away"
boxes = [[1, 0, [0, 0, 1, 1]], [1, 0, [2, 0, 3, 1]], [14, 0, [1.9, -0.1, 3.1, 1.1]],
         [8, 0, [0, 0, 0.5, 5]], [8, 0, [0.71, 0, 0.91, 5]]]
wide_space_worst_um = 0.21
wide_space_violations = 1

[metal1_narrow]
about = "a 0.3 um line is not wider than 0.3 um, so 0.21 um beside it is legal here"
boxes = [[1, 0, [0, 0, 1, 1]], [1, 0, [2, 0, 3, 1]], [14, 0, [1.9, -0.1, 3.1, 1.1]],
         [8, 0, [0, 0, 0.3, 5]], [8, 0, [0.51, 0, 0.71, 5]]]
wide_space_violations = 0

[metal1_short_run]
about = "0.5 um line beside a 0.9 um long neighbour 0.21 um away: run not above 1 um"
boxes = [[1, 0, [0, 0, 1, 1]], [1, 0, [2, 0, 3, 1]], [14, 0, [1.9, -0.1, 3.1, 1.1]],
         [8, 0, [0, 0, 0.5, 5]], [8, 0, [0.71, 2, 0.91, 2.9]]]
wide_space_violations = 0

[metal1_two_wide]
about = "0.8 um and 2.8 um Metal1 trunks 0.6 um apart over 70 um, both wide"
boxes = [[1, 0, [0, 0, 1, 1]], [1, 0, [2, 0, 3, 1]], [14, 0, [1.9, -0.1, 3.1, 1.1]],
         [8, 0, [0, 0, 0.8, 70]], [8, 0, [1.4, 0, 4.2, 70]]]
wide_space_worst_um = 0.6
wide_space_violations = 0

[metal1_two_wide_close]
about = "the same trunks 0.2 um apart"
boxes = [[1, 0, [0, 0, 1, 1]], [1, 0, [2, 0, 3, 1]], [14, 0, [1.9, -0.1, 3.1, 1.1]],
         [8, 0, [0, 0, 0.8, 70]], [8, 0, [1.0, 0, 3.8, 70]]]
wide_space_worst_um = 0.2
wide_space_violations = 1

[metal2_wide_close]
about = "0.4 um Metal2 line, neighbour 0.23 um away over 5 um"
boxes = [[1, 0, [0, 0, 1, 1]], [1, 0, [2, 0, 3, 1]], [14, 0, [1.9, -0.1, 3.1, 1.1]],
         [10, 0, [0, 0, 0.4, 5]], [10, 0, [0.63, 0, 0.83, 5]]]
wide_space_worst_um = 0.23
wide_space_violations = 1

[metal5_very_wide]
about = "11 um Metal5 plate, neighbour 0.5 um away over 12 um: the 0.6 um rule"
boxes = [[1, 0, [0, 0, 1, 1]], [1, 0, [2, 0, 3, 1]], [14, 0, [1.9, -0.1, 3.1, 1.1]],
         [67, 0, [0, 0, 11, 12]], [67, 0, [11.5, 0, 12, 12]]]
wide_space_worst_um = 0.5
wide_space_violations = 1

[topmetal2_wide]
about = "6 um TopMetal2 line, 60 um run, neighbour 5.1 um away"
boxes = [[1, 0, [0, 0, 1, 1]], [1, 0, [2, 0, 3, 1]], [14, 0, [1.9, -0.1, 3.1, 1.1]],
         [134, 0, [0, 0, 6, 60]], [134, 0, [11.1, 0, 13, 60]]]
wide_space_worst_um = 5.1
wide_space_violations = 0

[no_tie]
about = "N+ with no substrate tie anywhere"
boxes = [[1, 0, [0, 0, 1, 1]]]
error = "no substrate tie"
