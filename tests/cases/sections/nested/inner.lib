* inner library, read through a .lib line of top.lib

.lib fast
.param inner_first=4
.include part.sp
.endl fast

.lib plain
.param inner_first=4
.include inner_only.sp
.endl plain
