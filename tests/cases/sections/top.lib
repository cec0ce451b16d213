* top library of the section expansion tests

.LIB typical
  .param top_first=1
* comment inside the section
.lib nested/inner.lib FAST
  .PARAM top_second=2
+ top_third=3
  .INC part.sp
.ENDL typical

.lib other
.param top_first=100
.endl other

.lib unshadowed
.param top_first=1
.lib nested/inner.lib plain
.endl unshadowed
