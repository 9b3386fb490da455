# Test cases

These files are hand-written. The tables follow the layout that ngspice-45 gives `wrdata` with wr_singlescale and wr_vecnames unset: every field is printed as `% .8e` followed by a space, and the scale is repeated before each vector. The logs are cut-down ngspice batch output.

The garbled_ files and empty.txt must be rejected by the parser. absent.txt is never created, since it stands for a missing file.
