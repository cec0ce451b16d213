* top folder's part
.param top_part=5
