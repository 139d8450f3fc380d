# CT shorted to GND through the S3 tap ring

The first drawing of `golds_stage` placed every switch centred on the gate wire of its own
driver, and drew the tap rings to the right end of the driver columns. The last S3 switch
(segment 5, ten fingers) sits on the last driver of its band, so its right-hand fingers ran
into the grounded p-tap ring around S3. Its drain strips shared local interconnect with the
ring, and LVS reported the ports GND and CT shorted.

Fix: the script records the right edge of every switch it draws and places the right-hand
side of each ring 1.5 um beyond the farther of that edge and the last driver column.
`signoff run signoff/golds_stage.toml` then showed a clean LVS match.
