# Timing-driven global placement starts with remove_buffers, which would take
# out the buffer chains. They are marked only after the power grid, because
# global_connect leaves the supply pins of a dont_touch instance open.
set_dont_touch [get_cells *.buffer.cell]
