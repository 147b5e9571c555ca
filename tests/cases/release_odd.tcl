# Option without its value on line 2
brenk::hsctl -reset rn -name brk_hsctl_x1 -drive
