colsar levels48 bench
* -----------------------------------------------------------------------------
* levels48.sp  --  stage-2 paths at the stage-1 level of 48 LSB
* -----------------------------------------------------------------------------
* Lower path D1 = 00000 (c1 = 1 1 1 1 1), upper path D1 = 00001 (c1 = 1 1 1 1 0).

.param tclk  = 62.5n
.param level = 48
.param lower_on = 8.25  lower_off = 18.25
.param upper_on = 8.25  upper_off = 16.25

.include levels.sp
.end
