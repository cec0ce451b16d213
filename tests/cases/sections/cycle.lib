* sections that read each other

.lib one
.lib cycle.lib two
.endl one

.lib two
.lib cycle.lib one
.endl two

.lib self
.lib cycle.lib SELF
.endl self

.lib twice
.lib cycle.lib leaf
.lib cycle.lib leaf
.endl twice

.lib leaf
.param leaf=7
.endl leaf
