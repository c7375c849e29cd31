* ring_p_rect: p+ guard ring on the substrate; a wire, no device.
.subckt ring_p_rect R
.ends
