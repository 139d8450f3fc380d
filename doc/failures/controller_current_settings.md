# Settings tried against the controller's current from VOUT

We tried three changes besides the clock-tree flags that the flow now uses
(`-no_insertion_delay` and `-dont_use_dummy_load`, doc/flow.md). Each ran through the stock
flow in a work area of its own under build/, with the same timing script as `make flow`.

| Change | Slow slack | Fast slack | Cells by kind | Outcome |
|---|---|---|---|---|
| `GPL_TIMING_DRIVEN=0` beside the new tree flags | -0.103 ns (setup) | 0.274 ns | 29 buffers, 15 clock buffers, 18 delay cells | fails the slow slack row |
| fire taken last in the next-code logic (RTL, below) | 0.211 ns | 0.278 ns | 295 logic, 50 buffers, 10 clock buffers, 1,551 fF of wiring | larger, so dropped |
| `-sink_clustering_size 30 -sink_clustering_max_diameter 100`, or `-distance_between_buffers 200` in place of clustering | 0.396 ns | 0.279 ns | the same 9 clock buffers | no change |

Without timing-driven placement the 38 `buf_4` on the fire cone drop to 29, but the post-tree
repair does not close the fire to seg[1] path, which misses by 0.1 ns at ss_n40C_1v28.

The RTL change worked out the next code and the next fire count for both values of fire from
the registered count and let fire select at the end, with the two results kept apart through
synthesis. Yosys proved it equivalent to the current RTL (equiv_simple and equiv_induct), and
`make logic` passed. The slow path moved to seg[2] to code[0], and the doubled band logic
added 99 logic cells and 10 buffers, so it would draw more than it saves.

The builder always made a root and two leaves for every clock net, whatever the clustering
settings, so a tree with one buffer per net was not reached through the flow's settings.
