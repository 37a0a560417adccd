# Damage done to a copy of each built matched cell, and the words its message must hold.
# The instance is named in every problem; {cell} stands for the built cell.

[ring_removed]
words = ["ring is not closed", "left, right, bottom and top sides missing"]

[side_cut]
words = ["ring is not closed", "left side open"]

[dummy_removed]
words = ["row 0", "has lost the dummy at its left end"]

[second_mirror]
words = ["{cell} is not listed in the record"]

[missing_gds]
unusable = true
words = ["{cell}.gds is missing"]

[truncated_gds]
unusable = true
words = ["{cell}.gds cannot be read"]

[garbled_record]
unusable = true
words = ["{cell}.matched.json", "instances[0] has no rotation"]
