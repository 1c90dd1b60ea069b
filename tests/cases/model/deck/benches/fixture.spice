* fixture
.model seq d_cosim sim_args=["$ROOT/build/rtl/x.vvp"]
