# Small layouts with known answers for layout/rules.py
# Boxes are [left, bottom, right, top] in um on [layer, datatype].
# Layers: activ 1/0, cont 6/0, psd 14/0, nwell 31/0, metal1 8/0, metal2 10/0,
# metal5 67/0, topmetal2 134/0.

[tie_inside]
about = "N+ 1 um square, tie whose near edge is 19.9 um from the N+ far edge"
boxes = [[1, 0, [0, 0, 1, 1]], [1, 0, [19.9, 0, 20.9, 1]], [14, 0, [19.8, -0.1, 21.0, 1.1]], [6, 0, [20.32, 0.42, 20.48, 0.58]]]
lub_worst_um = 19.9
lub_violations = 0

[tie_outside]
about = "the same tie moved to 20.1 um"
boxes = [[1, 0, [0, 0, 1, 1]], [1, 0, [20.1, 0, 21.1, 1]], [14, 0, [20.0, -0.1, 21.2, 1.1]], [6, 0, [20.52, 0.42, 20.68, 0.58]]]
lub_worst_um = 20.1
lub_violations = 1

[tie_diagonal]
about = "tie 13 um right of and 17 um above the N+ far corner, so 21.4 um away on the diagonal"
boxes = [[1, 0, [0, 0, 1, 1]], [1, 0, [13, 17, 14, 18]], [14, 0, [12.9, 16.9, 14.1, 18.1]], [6, 0, [13.42, 17.42, 13.58, 17.58]]]
lub_worst_um = 21.401
lub_violations = 1

[tie_in_well]
about = "N+ inside an n-well is no substrate N+, so only the ntap-free tie counts"
boxes = [[1, 0, [0, 0, 1, 1]], [31, 0, [-1, -1, 2, 2]], [1, 0, [40, 0, 41, 1]], [14, 0, [39.9, -0.1, 41.1, 1.1]], [6, 0, [40.42, 0.42, 40.58, 0.58]],
         [1, 0, [30, 0, 31, 1]]]
lub_worst_um = 10.0
lub_violations = 0

[contact_inside]
about = "tie strip from 19.9 to 40 um with its contact 5.9 um in, so the strip counts from its near edge"
boxes = [[1, 0, [0, 0, 1, 1]], [1, 0, [19.9, 0, 40, 1]], [14, 0, [19.8, -0.1, 40.1, 1.1]],
         [6, 0, [25.8, 0.42, 25.96, 0.58]]]
lub_worst_um = 19.9
lub_violations = 0

[contact_beyond]
about = "the same contact 6.2 um in, so the strip counts from 20.1 um on"
boxes = [[1, 0, [0, 0, 1, 1]], [1, 0, [19.9, 0, 40, 1]], [14, 0, [19.8, -0.1, 40.1, 1.1]],
         [6, 0, [26.1, 0.42, 26.26, 0.58]]]
lub_worst_um = 20.1
lub_violations = 1

[ring_uncontacted]
about = "p+ ring 2 um around the N+ without a contact, contacted tie 30 um away"
boxes = [[1, 0, [0, 0, 1, 1]],
         [1, 0, [-3, -3, 4, -2]], [1, 0, [-3, 3, 4, 4]], [1, 0, [-3, -2, -2, 3]], [1, 0, [3, -2, 4, 3]],
         [14, 0, [-3.1, -3.1, 4.1, -1.9]], [14, 0, [-3.1, 2.9, 4.1, 4.1]],
         [14, 0, [-3.1, -1.9, -1.9, 2.9]], [14, 0, [2.9, -1.9, 4.1, 2.9]],
         [1, 0, [30, 0, 31, 1]], [14, 0, [29.9, -0.1, 31.1, 1.1]], [6, 0, [30.42, 0.42, 30.58, 0.58]]]
lub_worst_um = 30.0
lub_violations = 1

[ring_only]
about = "the same ring alone: no contacted tie at all"
boxes = [[1, 0, [0, 0, 1, 1]],
         [1, 0, [-3, -3, 4, -2]], [1, 0, [-3, 3, 4, 4]], [1, 0, [-3, -2, -2, 3]], [1, 0, [3, -2, 4, 3]],
         [14, 0, [-3.1, -3.1, 4.1, -1.9]], [14, 0, [-3.1, 2.9, 4.1, 4.1]],
         [14, 0, [-3.1, -1.9, -1.9, 2.9]], [14, 0, [2.9, -1.9, 4.1, 2.9]]]
error = "no contacted substrate tie"

[ring_contact_left]
about = """ring 8 by 30 um with 2 um sides and one contact on its left side; the right side lies 4.9 um \
from the contact across the hole but about 18 um away around the ring, so only the left side counts"""
boxes = [[1, 0, [24, 14.5, 25, 15.5]],
         [1, 0, [0, 0, 8, 2]], [1, 0, [0, 28, 8, 30]], [1, 0, [0, 2, 2, 28]], [1, 0, [6, 2, 8, 28]],
         [14, 0, [-0.1, -0.1, 8.1, 2.1]], [14, 0, [-0.1, 27.9, 8.1, 30.1]],
         [14, 0, [-0.1, 2.1, 2.1, 27.9]], [14, 0, [5.9, 2.1, 8.1, 27.9]],
         [6, 0, [0.92, 14.92, 1.08, 15.08]]]
lub_worst_um = 23.0
lub_violations = 1

[two_areas]
about = "tie between two N+ areas, 24 um from the far edge of the left one and 16 um from the right one"
boxes = [[1, 0, [0, 0, 1, 1]], [1, 0, [40, 0, 41, 1]],
         [1, 0, [24, 0, 25, 1]], [14, 0, [23.9, -0.1, 25.1, 1.1]], [6, 0, [24.42, 0.42, 24.58, 0.58]]]
lub_worst_um = 24.0
lub_violations = 1

[metal1_wide_clear]
about = "0.5 um Metal1 line, 5 um run, neighbour 0.23 um away"
boxes = [[1, 0, [0, 0, 1, 1]], [1, 0, [2, 0, 3, 1]], [14, 0, [1.9, -0.1, 3.1, 1.1]], [6, 0, [2.42, 0.42, 2.58, 0.58]],
         [8, 0, [0, 0, 0.5, 5]], [8, 0, [0.73, 0, 0.93, 5]]]
wide_space_worst_um = 0.23
wide_space_violations = 0

[metal1_wide_close]
about = "the same neighbour 0.21 um away"
boxes = [[1, 0, [0, 0, 1, 1]], [1, 0, [2, 0, 3, 1]], [14, 0, [1.9, -0.1, 3.1, 1.1]], [6, 0, [2.42, 0.42, 2.58, 0.58]],
         [8, 0, [0, 0, 0.5, 5]], [8, 0, [0.71, 0, 0.91, 5]]]
wide_space_worst_um = 0.21
wide_space_violations = 1

[metal1_narrow]
about = "a 0.3 um line is not wider than 0.3 um, so 0.21 um beside it is legal here"
boxes = [[1, 0, [0, 0, 1, 1]], [1, 0, [2, 0, 3, 1]], [14, 0, [1.9, -0.1, 3.1, 1.1]], [6, 0, [2.42, 0.42, 2.58, 0.58]],
         [8, 0, [0, 0, 0.3, 5]], [8, 0, [0.51, 0, 0.71, 5]]]
wide_space_violations = 0

[metal1_short_run]
about = "0.5 um line beside a 0.9 um long neighbour 0.21 um away: run not above 1 um"
boxes = [[1, 0, [0, 0, 1, 1]], [1, 0, [2, 0, 3, 1]], [14, 0, [1.9, -0.1, 3.1, 1.1]], [6, 0, [2.42, 0.42, 2.58, 0.58]],
         [8, 0, [0, 0, 0.5, 5]], [8, 0, [0.71, 2, 0.91, 2.9]]]
wide_space_violations = 0

[metal1_two_wide]
about = "0.8 um and 2.8 um Metal1 trunks 0.6 um apart over 70 um, both wide"
boxes = [[1, 0, [0, 0, 1, 1]], [1, 0, [2, 0, 3, 1]], [14, 0, [1.9, -0.1, 3.1, 1.1]], [6, 0, [2.42, 0.42, 2.58, 0.58]],
         [8, 0, [0, 0, 0.8, 70]], [8, 0, [1.4, 0, 4.2, 70]]]
wide_space_worst_um = 0.6
wide_space_violations = 0

[metal1_two_wide_close]
about = "the same trunks 0.2 um apart"
boxes = [[1, 0, [0, 0, 1, 1]], [1, 0, [2, 0, 3, 1]], [14, 0, [1.9, -0.1, 3.1, 1.1]], [6, 0, [2.42, 0.42, 2.58, 0.58]],
         [8, 0, [0, 0, 0.8, 70]], [8, 0, [1.0, 0, 3.8, 70]]]
wide_space_worst_um = 0.2
wide_space_violations = 1

[metal2_wide_close]
about = "0.4 um Metal2 line, neighbour 0.23 um away over 5 um"
boxes = [[1, 0, [0, 0, 1, 1]], [1, 0, [2, 0, 3, 1]], [14, 0, [1.9, -0.1, 3.1, 1.1]], [6, 0, [2.42, 0.42, 2.58, 0.58]],
         [10, 0, [0, 0, 0.4, 5]], [10, 0, [0.63, 0, 0.83, 5]]]
wide_space_worst_um = 0.23
wide_space_violations = 1

[metal5_very_wide]
about = "11 um Metal5 plate, neighbour 0.5 um away over 12 um: the 0.6 um rule"
boxes = [[1, 0, [0, 0, 1, 1]], [1, 0, [2, 0, 3, 1]], [14, 0, [1.9, -0.1, 3.1, 1.1]], [6, 0, [2.42, 0.42, 2.58, 0.58]],
         [67, 0, [0, 0, 11, 12]], [67, 0, [11.5, 0, 12, 12]]]
wide_space_worst_um = 0.5
wide_space_violations = 1

[topmetal2_wide]
about = "6 um TopMetal2 line, 60 um run, neighbour 5.1 um away"
boxes = [[1, 0, [0, 0, 1, 1]], [1, 0, [2, 0, 3, 1]], [14, 0, [1.9, -0.1, 3.1, 1.1]], [6, 0, [2.42, 0.42, 2.58, 0.58]],
         [134, 0, [0, 0, 6, 60]], [134, 0, [11.1, 0, 13, 60]]]
wide_space_worst_um = 5.1
wide_space_violations = 0

[no_tie]
about = "N+ with no substrate tie anywhere"
boxes = [[1, 0, [0, 0, 1, 1]]]
error = "no contacted substrate tie"
