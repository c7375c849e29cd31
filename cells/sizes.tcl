# Sizes of the primitive cells: the layout drivers and the schematics use the same numbers.
# These are the first cut of the plan (few, wide fingers); the sizing step replaces them.
# Each hv device is 64 um wide in 8 fingers of 8 um: no finger past the hv models' valid width
# of 10 um (design review R12), and nf a multiple of 4 keeps the pair's A B B A order a common
# centroid.
set impkit_sizes {
    xpair_n_rect {type n w 8.0 l 0.45 nf 8}
    xpair_p_rect {type p w 8.0 l 0.40 nf 8}
    pbody_rect   {type p w 8.0 l 0.40 nf 8}
    ring_p_rect  {type p w 20.0 h 20.0}
    ring_n_rect  {type n w 20.0 h 20.0}
}
