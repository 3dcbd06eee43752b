# pfd_tdc zero-skew offset

With the chain started straight from the OR of the PFD outputs, zero skew read code 2. The sampler clock passes two inverters after the AND, and the OR gate is about 30 ps faster when both of its inputs switch together, so the chain had a head start near zero. The tt scan showed code 2 held from -80 to +80 ps, a flat zone of about 4 LSB.

Four inverters now sit between the OR and the chain. Two of them copy the sampler clock buffers and two add the offset, so zero skew reads code 0 and the first step comes at about 40 ps (tdc bench, tt). The OR and AND gates still compress the transfer within about 60 ps of zero, so code 1 is wider than the others.

Every figure in this note comes from simulations of the schematic (no layout is drawn yet), at the bench and corner it names.
