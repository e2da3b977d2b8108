# A project

<!-- results table: begin -->
<!-- results table: end -->

More text.
