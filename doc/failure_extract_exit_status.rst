Extraction failures that make did not see
=========================================

The first layout/extract.tcl caught a missing or unreadable GDS and printed the error, but then called `quit -noprompt` before `exit 1`.
Magic left with status 0, so `make extract` went on as if the netlist had been written.
The script now ends with `exit 1` alone after an error, and deletes the previous ota.spice and ota.ext before it starts, so that a stale netlist is never handed to signoff.
Both cases (no file, a file of text) were run again and returned status 1.
