# Three cells, one of each generator command
brenk::celem -inputs {a b c} -style static \
    -name brk_c3_x1
brenk::mutex -name brk_mutex2_x1; brenk::hsctl -reset rn -name brk_hsctl_x1

::brenk::celem -inputs {a b} -style dpl -drive 1 -name brk_c2_x1
