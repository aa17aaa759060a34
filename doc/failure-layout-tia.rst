TIA tail row too far from a substrate tie
=========================================

When the TIA's tails grew to 120/2 a side for matching, the drawn block was rearranged
with the loads in a column beside the tail row. Magic's full rules then failed the
latch-up rule LU.2, because the middle of the tail row was more than 15 µm from any
substrate tie.

Cause
-----

The substrate ring alone served the first, narrower arrangement. The wider tail row
and the load column put the row's centre out of its reach.

Fix
---

A p-tap column was drawn between the loads and the tails, tied to the one vss net of
the block. DRC passes in both decks (signoff run signoff/tia.toml).
