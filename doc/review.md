# Review table: design-review findings R1 to R13

One line for each finding of the plan's design review, the bench or test that shows it closed,
and its result now. Results are from `signoff run signoff/risvma.toml` (schematic netlists, tt,
ss and ff; mismatch samples where the row has them) unless a line names another command; "not
yet run" says why.

| id | finding (short) | shown by | result now |
|---|---|---|---|
| R1 | phase 1 stored part of the offset | trim bench at every corner under mismatch (offset row, 8 samples each); tests/logic/tb_sar_trim.sv (offsets either side of each code boundary, both orders) | trim: every sample within the offset row; logic bench: failures = 0. Reset of Cf with both plates at vcm is in spice/risvma.spice (summing nodes and outputs to vcm in phase 1); the code changes on lclk only |
| R2 | in-band noise did not close | noise bench at every corner, printing vn_ct, vn_fold, vn_ktc | see README results (noise row); Cs = 6 pF, Cf = 300 fF units in xschem/cells/gaincaps.cell |
| R3 | sign-only search leaves 0 to 1 LSB | trim bench residual_lsb; logic bench cases at +-0.1 LSB around boundaries and half-LSB points | trim at tt: residual within +-0.5 LSB (README); rounding cell of one whole unit (two halves), cal step -0.50 LSB (benches/blocks/trimdac.sp, tt ss ff) |
| R4 | CMFB recovered 20% a period | startup bench, outp and outn judged each | startup row met at tt, ss, ff; vcmfb is tied to vbn every phase 1 (xschem/cells/cmfb.cell) |
| R5 | B pair could latch after cut-off | overload bench under mismatch (8 samples a corner), classab up and down with hysteresis | recover row and hysteresis_mv in README results; smoother I_min into every current-amplifier input (xschem/cells/vma.cell) |
| R6 | mirror pole against device area | loop bench pm_deg at every corner; classab peak_ratio at ss | both met (README) |
| R7 | plain pfet pair has no headroom at ss | ol and settle at ss | both met at ss; lvt PMOS pair. The crossing runs (slow and cold; fast and hot at low supply) are not yet run: listed in signoff/pending |
| R8 | gain error at ss | gain bench at every corner (schematic; extraction waits for the layout) | gain met at every corner on the schematic; DC gain 69.1 dB at ss (ol). Extracted runs not yet run: no layout |
| R9 | frozen benches had no DC point; settle from vcm | ol, loop and noise print op_err_mv against the clocked transient; settle prints start_level_v | op_err_mv at most 0.33 mV (ff; 0.11 at tt, 0.015 at ss); settle starts at -0.50 V |
| R10 | phase-1 storage cut the trim's reach | gain bench trim_range_mv at every corner | trim_range met at every corner |
| R11 | C limiter's gate bias at the wrong density | classab peak_ratio and hysteresis at every corner | peak_ratio and hysteresis_mv in README; composite loads at the current amplifiers' peak density (NMOS and PMOS at I_tail/2) |
| R12 | switch across Cf leaks in phase 2 | settle drift_mv over the held output's last 2 us; gain at ff | drift well under 1 mV; gain met at ff. No switch across Cf |
| R13 | the drawn network inverted | the planted fault crossed_inputs (a patch crossing the input switches) must fail the gain row | caught by signoff's faults check (gain -19.8 V/V) |
