# taf/ -- TAF patterns, NTF modes, modulator model

Tcl, plain `tclsh` 8.6, no packages. RTL in `rtl/`, results in `reports/taf.md`.

| file | what |
|---|---|
| `fir.tcl` | target FIR: windowed-sinc lowpass, parameters `taps` (2..64), `cutoff` (units of the tap rate, all taps must stay > 0), `window` (rect, hann, hamming, blackman) |
| `loader.tcl` | a 128-bit pattern word onto the words of any register-file organisation (words x bits >= 128) and back; `tests/cases/rf/<W>x<B>/taf.pat` |
| `loader_check.tcl` | loader tests: round trip for every organisation, the map against its formula, the pattern file through a two-port model, committed files, bad organisations |
| `pattern.tcl` | binary and tri-level TAF patterns from the FIR (sawtooth comparison, edges snapped to the grid), packing into 128-bit words, file read/write |
| `patterns.tcl` | the committed cases (`default`, `narrow`, `long2w`): `-write` regenerates `tests/cases/taf/`, without it checks the files |
| `dft.tcl`, `spectrum.tcl` | direct DFT, exact pulse transform, radix-2 FFT, Welch PSD |
| `response.tcl` | frequency responses, stopband attenuation, intrinsic mismatch vs eq. (5)/(6) |
| `eq4.tcl` | eq. (4): output width N against notch frequency, compared with the paper |
| `ntf.tcl` | eq. (1): the NTF modes, shift-and-add `a`, coefficients, notches |
| `ntf_check.tcl` | coefficient / shift-and-add / range checks of every mode and every `a` |
| `dsm_model.tcl` | bit-exact model of `rtl/dsm_ef.v` |
| `dsm_check.tcl` | Icarus RTL vs model (bit-exact) and the output spectrum vs eq. (1) |
| `lomod_check.tcl` | Icarus test of the counter + muxes with the committed pattern files |
| `cosim.tcl` | Verilator `d_cosim` builds and ngspice smoke runs |
| `figures.tcl`, `plot.tcl`, `report.tcl` | PNGs (through ImageMagick `convert`), design sweep, `reports/taf.md` |
| `rng.tcl`, `tsv.tcl` | fixed-seed LCG, result files |

Make: `make taf` (all checks of `tests/checks/taf.list`), `make taf-full`,
`make taf-patterns` (rewrite the committed patterns), `make taf-report`.

These scripts take no option that breaks them on purpose. Their checks are tested with
deliberate test bugs, patches applied by the project's runner to a copy of the tree
(rows `taf_pattern_flip`, `taf_loader_flip`, `taf_rtl_a`, `taf_notch_a6`, `taf_notch_a1`,
`taf_nolib`; see the top-level README); bad parameters are inputs of
`tests/cases/taf/badparam.tcl` (check `taf-badparam`).

## Pattern files (`tests/cases/taf/`)

Per case `<case>`:

- `<case>.tri.hex` -- the tri-level TAF. Lines starting with `//` are comments
  (case parameters, taps). Then one line per 128-bit word, 32 hex digits, most
  significant digit first, as Verilog `$readmemh` reads a `reg [127:0]` memory.
  - bits `[127:64]` = TAF_H, bits `[63:0]` = TAF_L;
  - bit `i` of a half (bit `64+i` or bit `i` of the word) = grid slot `64*w + i`
    of the pattern, word `w` = line `w` (0 first): bit 0 is the first slot in time;
  - a pattern of `words` words is `64*words` grid slots long; the counter plays
    word 0 slots 0..63, word 1 slots 0..63, ..., then wraps.
- `<case>.bin.hex` -- the binary TAF in the same format, the same pattern in both
  halves (played on both half cells it gives the full-scale binary TAF).
- `<case>.tri.rf16.hex` -- the same bits as `<case>.tri.hex` for a 16-bit-wide
  register file: one 16-bit row per line (4 hex digits), row address
  `8*w + r` holds bits `[16r+15:16r]` of word `w` (rows 0-3 TAF_L slots 0-15,
  16-31, 32-47, 48-63; rows 4-7 TAF_H likewise). A 16x16 register file holds
  two words (`long2w` fills it). A write bench loads it with
  `$readmemh(file, mem)` into `reg [15:0] mem[0:8*words-1]` and writes row `a`
  to address `a`.

Example, `default.tri.hex` word 0 = `000007ffff070000010fffffffff0f01`:
TAF_H = `0x000007ffff070000` (slots 16-18 and 24-42 high), TAF_L =
`0x010fffffffff0f01`.

## Register-file address map (`loader.tcl`)

For a register file of `words` x `bits` (the column mux does not change the logical
words), bit `k` of pattern word `w` (`k` = 0..63: TAF_L slot `k`; 64..127: TAF_H
slot `k-64`) is global bit `g = 128*w + k`, held by word `floor(g/bits)`, bit
`g mod bits`. So TAF_L slot `i` is in word `floor(i/bits)` bit `i mod bits`, TAF_H
slot `i` in word `floor((64+i)/bits)` bit `(64+i) mod bits`; `ceil(128*W/bits)` words
from address 0 are used. 16x16: TAF_L words 0-3, TAF_H words 4-7 (the `.tri.rf16.hex`
view above, which `patterns.tcl -write` now takes from the loader); 8x32: TAF_L 0-1,
TAF_H 2-3; 32x8: TAF_L 0-7, TAF_H 8-15. An organisation the generator does not take
(`cells/rf/params.tcl`) or one smaller than 128 bits per pattern word is an error naming
the parameter.

`tests/cases/rf/<W>x<B>/taf.pat` (written by `tests/cases/rf/gen_patterns.tcl` through
the loader, or `tclsh taf/loader.tcl -variant rf16x16 -write 1`): case `default` in the
format `we waddr din re raddr expect`; cycle `c` writes word `c` and reads word `c-1`,
so both ports work in one cycle on different words, and every word is read back.

## Pattern generation

Tap `k` (height `h`, largest tap 1) covers grid slots `[k*G, (k+1)*G)`, `G = 64*words/taps`.
The rising sawtooth of each tap crosses `h` at `h*G` (binary, one full-scale sawtooth),
`min(2h,1)*G` (TAF_L, sawtooth 0..1/2) and `clamp(2h-1,0,1)*G` (TAF_H, sawtooth 1/2..1);
the pulse runs from the tap start to the crossing, which is snapped to the nearest grid
point (half up). The tri-level response is `(TAF_H + TAF_L)/2`, levels 0, 1/2, 1.

## Modulator (`rtl/dsm_ef.v`, `dsm_model.tcl`)

Parameters `P` (input bits, 13), `K` (rounded-off bits, 10), `N` (output bits, 4),
`F` (fraction bits of `a`, 5). Ports: `clk`, `rst_n` (synchronous), `x[P-1:0]`
unsigned, `mode[2:0]` (0 lp, 1 hp, 2 bp, 3 dual with 1-z^-1, 4 dual with 1+z^-1),
`order[1:0]` (n = 1..3 for lp/hp, m = 1..2 for bp), `a[F+1:0]` = signed A, a = A/2^F,
|A| <= 2^F; outputs `d[N-1:0]` = y + 2^(N-1) - 2^(P-K-1) and `ovf`. Output registered:
`d` after an edge belongs to the `x` sampled at that edge. See the header of
`dsm_model.tcl` for the arithmetic.
