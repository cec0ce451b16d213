* inner folder's part
.param inner_part=6
