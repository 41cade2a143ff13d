* load step of 0.1 to 10 mA with 2 us edges at 10 us and back at 30 us
* the step rides on the fixture's 0.1 mA sink
bstep vout 0 i=v(step)*tanh(max(v(vout), 0)/0.1)
vstep step 0 pwl(0 0 10u 0 12u 9.9m 30u 9.9m 32u 0 50u 0)
