* test scaling file with a garbled value
.param scale_a = six
.param scale_b = 282.5
