* long_channel.spice  one stack inside the hv model range, one device past it
.subckt long_channel d g s b
XSHORT1 d g x1 b sg13_hv_nmos w=1u l=10u ng=1
XSHORT2 x1 g s b sg13_hv_nmos w=1u l=10u ng=1
XLONG d g s b sg13_hv_pmos w=1u l=30u ng=1
.ends long_channel
