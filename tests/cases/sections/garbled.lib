* sections that must fail to expand

.lib unended
.param top_first=200

.lib missing
.lib nested/nofile.lib fast
.endl missing

.lib lost
.include nofile.sp
.endl lost

.lib bare
.include
.endl bare

.lib tail
.param top_first=300
