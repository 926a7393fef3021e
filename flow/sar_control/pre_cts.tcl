# Clock tree of clk, through its gates

# Hide valid from the tree builder, which then finds clk alone and follows it through each gate
# to the flip-flops behind it. The constraints are read again after the tree, with valid.
delete_clock [get_clocks valid]
