# Specs at a limit of the range table that size fdota accepts, in the format of refused.tcl.

lengths_shortest     {{{    input    0.5} {    input    0.15}}}
lengths_longest      {{{    input    0.5} {    input    100}}}
gmid_low             {{{    pcascode 15} {    pcascode 3}}}
gmid_high            {{{    pcascode 15} {    pcascode 25}}}
reference_low        {{{reference_ua } {reference_ua 1}}}
reference_high       {{{reference_ua } {reference_ua 20}} {{branch_ua } {branch_ua 20}}
                      {{controlled_ua } {controlled_ua 20}} {{cmfb_ua } {cmfb_ua 40}}
                      {{pbias_ua } {pbias_ua 20}} {{input_start_ua } {input_start_ua 60}}
                      {{input_step_ua } {input_step_ua 20}} {{input_max_ua } {input_max_ua 100}}}
gain_at_row          {{{gain_target_db } {gain_target_db 60}}}
gain_high            {{{gain_target_db } {gain_target_db 100}}}
sigma_low            {{{input_sigma_mv } {input_sigma_mv 0.2}}}
sigma_high           {{{input_sigma_mv } {input_sigma_mv 3}}}
max_at_start         {{{input_max_ua } {input_max_ua 50}}}
controlled_most      {{{controlled_ua } {controlled_ua 60}}}
