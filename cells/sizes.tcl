# Sizes of the primitive cells: the layout drivers and the schematics use the same numbers.
# These are the first cut of the plan (few, wide fingers); the sizing step replaces them.
set impkit_sizes {
    xpair_n_rect {type n w 16.0 l 0.45 nf 4}
    xpair_p_rect {type p w 16.0 l 0.40 nf 4}
    pbody_rect   {type p w 16.0 l 0.40 nf 4}
    ring_p_rect  {type p w 20.0 h 20.0}
    ring_n_rect  {type n w 20.0 h 20.0}
}
