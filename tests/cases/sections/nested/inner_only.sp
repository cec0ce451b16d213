* only in the inner folder
.param inner_part=6
