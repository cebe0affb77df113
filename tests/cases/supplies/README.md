# Supply file cases

Written for `tests/supplies.test`. Every number is made up and comes from no run.

| file | what it holds |
|---|---|
| `star_only.supplies` | Two instances, each with one voltage line for all its arcs (arc and edge `*`), as a static IR-drop report gives it. U1 is driven as the map drives it (`-` on OUT and OE_N), U2 has its own transitions |
| `per_edge.supplies` | One instance with a voltage line for every arc and edge, the arcs that do not switch marked `# static`, and a pin line for every pin edge |
| `missing_arc.supplies` | `per_edge.supplies` without the line of `oe_pad disable_fall` |
