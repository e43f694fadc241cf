# Test case: a ring cell with no figures, judged by its width goal alone.
cell: crenel_z
short: z
about: rails only
supplies: {vdd: 1.2, iovdd: 3.3}
width_goal: a kit filler of the same width
