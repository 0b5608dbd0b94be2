# The rivals of the comparison (the specification), one entry each. `delivered` is the LNA the
# open-rows list of `make check` is for (the one CI prints, no release while it holds a row),
# until the comparison names a winner; a rival's misses are its findings, printed by `make check
# CELL=<rival>` with the cause its sizing record states (build/<cell>/sizing.json `causes`).
# laid_out: the cell has a layout, so its check holds the RC view (post) and the area too; a rival
# without one is checked pre layout, its area reported as not laid out.
delivered: lna_fb
rivals:
  lna_cs:
    topology: common source behind a 50 ohm shunt termination
    laid_out: false
  lna_fb:
    topology: inverter with resistive shunt feedback
    laid_out: true
  lna_cg:
    topology: common gate, 1/gm = 50 ohm
    laid_out: false
