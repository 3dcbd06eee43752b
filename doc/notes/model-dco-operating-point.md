# Behavioural DCO without an operating point

The settling run's deck, which puts the Verilog-A DCO and divider model beside transistor blocks, failed its operating point ("Transient op failed, timestep too small"). The model's excess phase is an integrator node, I = ddt(V) - rate, which has no DC solution. The behavioural loop runs with uic and never needed one, but the transistor blocks beside it do.

A branch on analysis("static") inside the model compiled but left the model 0.1 to 0.3% off its set frequency in a test deck, so the excess phase is now a port of model/dco_divider.va and the deck holds it at zero for the operating point with .ic. A test deck at fixed codes then gave divider edges exactly 20.000 ns apart.

Every figure in this note comes from simulations of the behavioural model in the settling run's deck.
