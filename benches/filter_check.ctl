* checked operating point in the middle of the tuning range, kept as the starting point of the bench's run
alter @vtune[dc] = vtune_max / 2
op
* watch
wrnodev start.ic
