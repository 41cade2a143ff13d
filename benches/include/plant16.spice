* planted input offset: 15 units more on the output side of the load move the balance from about 31.4 to 16.4
xplant0 xdut.xcore.src_out xdut.i_dac 0 0 sg13_hv_nmos w=1u l=6u ng=1
xplant1 xdut.xcore.src_out xdut.i_dac 0 0 sg13_hv_nmos w=1u l=6u ng=1
xplant2 xdut.xcore.src_out xdut.i_dac 0 0 sg13_hv_nmos w=1u l=6u ng=1
xplant3 xdut.xcore.src_out xdut.i_dac 0 0 sg13_hv_nmos w=1u l=6u ng=1
xplant4 xdut.xcore.src_out xdut.i_dac 0 0 sg13_hv_nmos w=1u l=6u ng=1
xplant5 xdut.xcore.src_out xdut.i_dac 0 0 sg13_hv_nmos w=1u l=6u ng=1
xplant6 xdut.xcore.src_out xdut.i_dac 0 0 sg13_hv_nmos w=1u l=6u ng=1
xplant7 xdut.xcore.src_out xdut.i_dac 0 0 sg13_hv_nmos w=1u l=6u ng=1
xplant8 xdut.xcore.src_out xdut.i_dac 0 0 sg13_hv_nmos w=1u l=6u ng=1
xplant9 xdut.xcore.src_out xdut.i_dac 0 0 sg13_hv_nmos w=1u l=6u ng=1
xplant10 xdut.xcore.src_out xdut.i_dac 0 0 sg13_hv_nmos w=1u l=6u ng=1
xplant11 xdut.xcore.src_out xdut.i_dac 0 0 sg13_hv_nmos w=1u l=6u ng=1
xplant12 xdut.xcore.src_out xdut.i_dac 0 0 sg13_hv_nmos w=1u l=6u ng=1
xplant13 xdut.xcore.src_out xdut.i_dac 0 0 sg13_hv_nmos w=1u l=6u ng=1
xplant14 xdut.xcore.src_out xdut.i_dac 0 0 sg13_hv_nmos w=1u l=6u ng=1
