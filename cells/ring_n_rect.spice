* ring_n_rect: n+ guard ring in an nwell ring; a wire, no device.
.subckt ring_n_rect R
.ends
