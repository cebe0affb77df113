# Compare cases

| file | contents |
|---|---|
| `old_kit_gate.txt` | The first lines of the Liberty step's kit gate as `lib/build.tcl` held them at commit be844c9, when it sourced `lib/check/kit.tcl` and called the check's procs. The test of the search for check code in `lib/` must find these lines |
