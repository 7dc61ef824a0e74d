deck around the flat extraction
xdut na nb ng nvdd 0 top
.end
