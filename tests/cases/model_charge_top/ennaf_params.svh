// as the ideal case, with 1 fC read at 1.0 V and none at the four lower levels
vrefh = 1.0; vrefl = 0.2; vmid = 0.6;
cs = 1e-12; cdac = 1e-12; offset = 0.0;
for (int bank = 0; bank < 3; bank++) begin
  for (int ratio = 0; ratio < 3; ratio++)
    for (int code = 0; code < 32; code++) ci[bank][ratio][code] = (4 << ratio) * cs;
  for (int level = 0; level < 4; level++) charge[bank][level] = 0.0;
  charge[bank][4] = 1e-15;
end
