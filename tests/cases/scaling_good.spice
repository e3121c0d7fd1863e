* test scaling file
.param scale_a = 650
.param scale_b = 282.5
