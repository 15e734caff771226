colsar levels528 bench
* -----------------------------------------------------------------------------
* levels528.sp  --  stage-2 paths at the stage-1 level of 528 LSB
* -----------------------------------------------------------------------------
* Lower path D1 = 01111 (c1 = 1 0 0 0 0), upper path D1 = 10000 (c1 = 0 1 1 1 1).

.param tclk  = 62.5n
.param level = 528
.param lower_on = 8.25   lower_off = 10.25
.param upper_on = 10.25  upper_off = 18.25

.include levels.sp
.end
