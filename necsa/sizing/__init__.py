"""Hand analysis: device characterization from the kit's models and the sizing
that turns the noise equation and the spec rows into the channel's numbers."""
