* ------------------------------------------------------------------------------
* boost.inc   bootstrap drive for the loop bench's ideal case
* ------------------------------------------------------------------------------
.param boost_s1 = 0.95
.param boost_s2 = 0.95
.param boost_s3 = 0.95
.param boost_s4 = 0.95
