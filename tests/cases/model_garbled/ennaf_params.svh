// a parameter table cut off in the middle of a line
vrefh = 1.0; vrefl = 0.2; vmid = 0.6;
cs = 1e-12; cdac =
