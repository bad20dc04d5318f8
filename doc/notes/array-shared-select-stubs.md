# Select stubs of facing rows

In the third-cut array the two rows of a strip share the sixteen select lines of their bank in the
middle of the strip. The first drawing put the switches of both rows at the same place along their
units, so a select stub coming up from the lower row and one coming down from the upper row stood on
the same x. Wherever the lower row's select line lay above the upper row's, the two Metal3 stubs
overlapped, and the extraction found SEL0_k shorted to SEL180_k and SEL90_k to SEL270_k for every k.
No order of the middle lines avoids it, because rows 0 and 1 (and rows 2 and 3) hold P0 over P180 in
one column and P180 over P0 in another.

The switches of the upper row of each strip are now shifted along their units by the span of one
unit's stubs and a gap (6.6 um at the present sizes). The stubs of the two rows no longer meet, and the
units stay where they were, so the common centroid is unchanged. Every path node still has one shifted
and one unshifted row. The script stops with an error if a size change pushes the shifted switches
past the edge of the unit's upper plate.
