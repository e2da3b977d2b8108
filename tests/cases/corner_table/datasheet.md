# Channel datasheet

## Corners

<!-- corner table: begin -->
an older table
<!-- corner table: end -->

Notes below the table stay.
