# A datasheet

<!-- table swing: begin -->
<!-- table swing: end -->

Text between.

<!-- table supply: begin -->
old line
<!-- table supply: end -->
