# Pulses of a sparse pattern land earlier than a train

The settling run at tt captured the behavioural ring 85 to 96 ps early of the PFD's zero, with the pulses sitting within 20 ps of the ring's zero-pull point. The trim (115) came from the controller's calibration in the model, whose path delays were fitted to path runs at trims 64 and 192 with every window firing (loop bench at tt, schematic).

Two causes were measured on the same line and code:

- The trim's delay is not linear. A path run at trim 115 put the pulses 36 ps (22 to 43 ps by window) earlier than the chord between trims 64 and 192 predicted, and at trim 128 24 ps earlier.
- A train of every window lands later than the controller's sparse chaotic patterns. With the controller driving the mask in chaotic mode at trim 115, the pulses landed 135 to 170 ps early of the ideal modulo a ring period (mean about 155), as in the settling run, against 112 ps for the train.

The path runs now fire the controller's own chaotic patterns, over four cycles after two lead-in cycles, at trims 96 and 160, either side of the usual answer, and the model takes each window's mean. Each pulse is given its window and cycle from the controller's logged masks, with the one latency that pairs the most pulses, since pairing pulses with select edges in order slipped by a window wherever the latency passed 2 ns. With that pairing, the pulses of one window at trim 115 stayed within 2 to 13 ps of each other over five cycles, while the windows' means spread over 37 ps.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
