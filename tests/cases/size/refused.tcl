# Specs that size fdota refuses before it sizes. Each case is a name, the key that its one-line
# error names, and edits of spec/ctia_ota.tcl: the start of exactly one line, and the line written
# in its place.

# REPORTED
lengths_half         {lengths input}   {{{    input    0.5} {    input    half}}}
gmid_abc             {gmid pcascode}   {{{    pcascode 15} {    pcascode abc}}}
reference_zero       reference_ua      {{{reference_ua } {reference_ua 0}}}
reference_negative   reference_ua      {{{reference_ua } {reference_ua -5}}}
gain_negative        gain_target_db    {{{gain_target_db } {gain_target_db -64}}}
sigma_negative       input_sigma_mv    {{{input_sigma_mv } {input_sigma_mv -0.55}}}

# JUST PAST A LIMIT
lengths_short        {lengths input}   {{{    input    0.5} {    input    0.149}}}
lengths_long         {lengths input}   {{{    input    0.5} {    input    100.001}}}
lengths_unswept      {lengths input}   {{{    input    0.5} {    input    0.7}}}
gmid_low             {gmid pcascode}   {{{    pcascode 15} {    pcascode 2.999}}}
gmid_high            {gmid pcascode}   {{{    pcascode 15} {    pcascode 25.001}}}
reference_low        reference_ua      {{{reference_ua } {reference_ua 0.999}}}
reference_high       reference_ua      {{{reference_ua } {reference_ua 20.001}}}
gain_low             gain_target_db    {{{gain_target_db } {gain_target_db 39.999}}}
gain_below_row       gain_target_db    {{{gain_target_db } {gain_target_db 59.999}}}
gain_high            gain_target_db    {{{gain_target_db } {gain_target_db 100.001}}}
sigma_low            input_sigma_mv    {{{input_sigma_mv } {input_sigma_mv 0.199}}}
sigma_high           input_sigma_mv    {{{input_sigma_mv } {input_sigma_mv 3.001}}}

# MISSING, UNKNOWN AND GARBLED KEYS
missing              branch_ua         {{{branch_ua } {}}}
unknown              branch_na         {{{vcm } {vcm 0.9
branch_na 15}}}
twice                reference_ua      {{{branch_ua } {branch_ua 15
reference_ua 5}}}
missing_nested       {points tail vsb} {{{    tail     } {    tail     {vds 0.3}}}}
unknown_nested       {lengths input2}  {{{    input    0.5} {    input2   0.5}}}
not_a_dict           lengths           {{{    input    0.5} {    input}}}
octal                cm_units          {{{cm_units } {cm_units 04}}}
fraction             bias_fingers      {{{bias_fingers } {bias_fingers 1.5}}}
wrong_kind           {fixed XCB1 type} {{{    XCB1 } {    XCB1 {type cap_mim_m3_2 w 16 l 16}}}}
not_whole_units      branch_ua         {{{branch_ua } {branch_ua 12}}}
odd_cmfb_units       cmfb_ua           {{{cmfb_ua } {cmfb_ua 15}}}
max_below_start      input_max_ua      {{{input_max_ua } {input_max_ua 45}}}
no_fixed_sources     controlled_ua     {{{controlled_ua } {controlled_ua 65}}}
