# =============================================================================
# benches/carry_path/candidates.py  bits, slices and repeater spacings studied
# =============================================================================

from dataclasses import dataclass, replace

from carry_path import circuits
from carry_path.paths import BITS, Chain, Quad, Restore, Single, Slice


@dataclass(frozen=True)
class Candidate:
    name: str
    description: str
    chain: Chain


# -- Chain shapes --------------------------------------------------------------

def ripple(bit, after, repeater, top=None):
    stages = []
    for index in range(1, BITS):
        stages.append(Single(top if top and index == BITS - 1 else bit))
        if index in after:
            stages.append(Restore(repeater))
    return tuple(stages)


def sliced(low, high, bypass, after, repeater, single, single_first=False):
    # slices over bits 1-2 ... 13-14 with bit 15 alone, or bit 1 alone and slices over 2-3 ... 14-15
    first = 2 if single_first else 1
    stages = [Single(single)] if single_first else []
    if single_first and 1 in after:
        stages.append(Restore(repeater))
    for index in range(first, first + BITS - 2, 2):
        stages.append(Slice(low, high, bypass))
        if index + 1 in after:
            stages.append(Restore(repeater))
    if not single_first:
        stages.append(Single(single))
    return tuple(stages)


def quads(low, high, bypass, quad_bypass, repeater, top):
    # slice over bits 1-2, then four-bit groups 3-6, 7-10, 11-14, each after a repeater
    stages = [Slice(low, high, bypass)]
    for _ in range(3):
        stages.append(Restore(repeater))
        stages.append(Quad((low, high, low, high), bypass, quad_bypass))
    stages.append(Single(top))
    return tuple(stages)


# -- Candidates ----------------------------------------------------------------

def candidates():
    # The schematic must match the study's bit device for device, but the
    # study keeps the first schematic's widths so that its record stays
    # reproducible once zc_fa20c_1 is resized.
    circuits.bit_from_cdl()
    paper = circuits.Bit()
    isolated = replace(paper, isolated=True)
    wide = replace(paper, carry_n=1.48, carry_p=2.24, pair_n=1.48, pair_p=2.24)
    wide_isolated = replace(wide, isolated=True)
    drive2 = circuits.repeater_of_drive(2, 2)
    drive8 = circuits.repeater_of_drive(2, 8)
    bypass = circuits.Bypass()
    every8, every4, screen = (7,), (3, 7, 11), (2, 6, 10)

    chains = [
        ("paper8", "the paper's bit, zc_cinv_2 after bit 7",
         ripple(paper, every8, drive2)),
        ("paper4", "the paper's bit, zc_cinv_2 after bits 3, 7 and 11",
         ripple(paper, every4, drive2)),
        ("isolated4", "S isolated on every bit, zc_cinv_2 after bits 3, 7 and 11",
         ripple(isolated, every4, drive2)),
        ("wide4", "carry gate and pairs doubled, zc_cinv_2 after bits 3, 7 and 11",
         ripple(wide, every4, drive2)),
        ("wide_isolated4", "carry gate and pairs doubled, S isolated, zc_cinv_2 after bits 3, 7 and 11",
         ripple(wide_isolated, every4, drive2)),
        ("slice", "two-bit slices with bypass, S isolated on the lower bit, drive-8 repeater after bits 2, 6, 10",
         sliced(isolated, paper, bypass, screen, drive8, isolated)),
        ("slice_isolated", "two-bit slices with bypass, S isolated on both bits, drive-8 repeater after bits 2, 6, 10",
         sliced(isolated, isolated, bypass, screen, drive8, isolated)),
        ("quad", "slices with bypass and a gate over each 4 bits, S isolated on the lower bit, drive-8 repeaters",
         quads(isolated, paper, bypass, bypass, drive8, isolated)),
    ]

    # variants of the slice with S isolated on both bits
    wide_bypass = circuits.Bypass(gate_n=1.48, gate_p=2.24)
    small_pairs = replace(isolated, pair_n=0.42, pair_p=0.64)
    wide_carry = replace(isolated, carry_n=1.48, carry_p=2.24)
    wide_sum = replace(isolated, sum_n=0.74, sum_p=1.12)
    variants = [
        ("si_top_paper", "slice_isolated with the paper's bit at bit 15",
         sliced(isolated, isolated, bypass, screen, drive8, paper)),
        ("si_r24", "slice_isolated with repeaters of drive 2 then 4",
         sliced(isolated, isolated, bypass, screen, circuits.repeater_of_drive(2, 4), isolated)),
        ("si_r48", "slice_isolated with repeaters of drive 4 then 8",
         sliced(isolated, isolated, bypass, screen, circuits.repeater_of_drive(4, 8), isolated)),
        ("si_after4", "slice_isolated with repeaters after bits 4, 8 and 12",
         sliced(isolated, isolated, bypass, (4, 8, 12), drive8, isolated)),
        ("si_bottom", "slice_isolated with bit 1 alone, slices over bits 2-15, repeaters after 3, 7, 11",
         sliced(isolated, isolated, bypass, (3, 7, 11), drive8, isolated, single_first=True)),
        ("si_wide_bypass", "slice_isolated with a bypass gate of 1.48/2.24 um",
         sliced(isolated, isolated, wide_bypass, screen, drive8, isolated)),
        ("si_small_pairs", "slice_isolated with series pairs of 0.42/0.64 um",
         sliced(small_pairs, small_pairs, bypass, screen, drive8, small_pairs)),
        ("si_wide_carry", "slice_isolated with carry gates of 1.48/2.24 um",
         sliced(wide_carry, wide_carry, bypass, screen, drive8, wide_carry)),
        ("si_wide_sum", "slice_isolated with S gates of 0.74/1.12 um",
         sliced(wide_sum, wide_sum, bypass, screen, drive8, wide_sum)),
        ("quad_isolated", "quad with S isolated on both bits",
         quads(isolated, isolated, bypass, bypass, drive8, isolated)),
        ("quad_isolated_r24", "quad with S isolated on both bits and repeaters of drive 2 then 4",
         quads(isolated, isolated, bypass, bypass, circuits.repeater_of_drive(2, 4), isolated)),
        ("quad_paper", "quad with the paper's bit everywhere",
         quads(paper, paper, bypass, bypass, drive8, paper)),
        ("quad_r48", "quad with repeaters of drive 4 then 8",
         quads(isolated, paper, bypass, bypass, circuits.repeater_of_drive(4, 8), isolated)),
        ("quad_wide_bypass", "quad with bypass gates of 1.48/2.24 um",
         quads(isolated, paper, wide_bypass, wide_bypass, drive8, isolated)),
        ("quad_small_pairs", "quad with series pairs of 0.42/0.64 um",
         quads(replace(isolated, pair_n=0.42, pair_p=0.64), replace(paper, pair_n=0.42, pair_p=0.64), bypass,
               bypass, drive8, replace(isolated, pair_n=0.42, pair_p=0.64))),
        ("quad_wide_carry", "quad with carry gates of 1.48/2.24 um",
         quads(wide_carry, replace(paper, carry_n=1.48, carry_p=2.24), bypass, bypass, drive8, wide_carry)),
    ]
    chains += variants

    # combinations of the helpful changes
    small = dict(pair_n=0.42, pair_p=0.64)
    paper_small, isolated_small = replace(paper, **small), replace(isolated, **small)
    drive48 = circuits.repeater_of_drive(4, 8)
    bypass3 = circuits.Bypass(gate_n=2.22, gate_p=3.36)
    chains += [
        ("quad_tuned", "quad, S isolated on the lower bit, pairs 0.42/0.64, bypass gates 1.48/2.24, drive 4 then 8",
         quads(isolated_small, paper_small, wide_bypass, wide_bypass, drive48, isolated_small)),
        ("quad_tuned_paper", "quad_tuned with the paper's bit everywhere",
         quads(paper_small, paper_small, wide_bypass, wide_bypass, drive48, paper_small)),
        ("quad_tuned_isolated", "quad_tuned with S isolated on both bits",
         quads(isolated_small, isolated_small, wide_bypass, wide_bypass, drive48, isolated_small)),
        ("quad_tuned_bypass3", "quad_tuned with bypass gates of 2.22/3.36 um",
         quads(isolated_small, paper_small, bypass3, bypass3, drive48, isolated_small)),
        ("slice_tuned", "slices, S isolated on both bits, pairs 0.42/0.64, bypass 1.48/2.24, drive 4 then 8",
         sliced(isolated_small, isolated_small, wide_bypass, screen, drive48, isolated_small)),
        ("slice_tuned_paper", "slice_tuned with the paper's bit everywhere",
         sliced(paper_small, paper_small, wide_bypass, screen, drive48, paper_small)),
    ]

    # groups that hold up when the carry starts inside them
    strong_bypass = circuits.Bypass(gate_n=1.48, gate_p=2.24, logic_n=0.74, logic_p=1.12)
    paper_wide_pairs = replace(paper, pair_n=1.48, pair_p=2.24)
    chains += [
        ("quad_wide", "quad with the paper's bit everywhere, bypass gates 1.48/2.24 um, drive 4 then 8",
         quads(paper, paper, wide_bypass, wide_bypass, drive48, paper)),
        ("quad_strong", "quad_wide with enable gates of 0.74/1.12 um",
         quads(paper, paper, strong_bypass, strong_bypass, drive48, paper)),
        ("quad_strong_pairs", "quad_strong with series pairs of 1.48/2.24 um",
         quads(paper_wide_pairs, paper_wide_pairs, strong_bypass, strong_bypass, drive48, paper_wide_pairs)),
        ("quad_strong_pairs3", "quad_strong with series pairs of 2.22/3.36 um",
         quads(replace(paper, pair_n=2.22, pair_p=3.36), replace(paper, pair_n=2.22, pair_p=3.36), strong_bypass,
               strong_bypass, drive48, replace(paper, pair_n=2.22, pair_p=3.36))),
        ("quad_strong_pairs_r28", "quad_strong_pairs with repeaters of drive 2 then 8",
         quads(paper_wide_pairs, paper_wide_pairs, strong_bypass, strong_bypass, drive8, paper_wide_pairs)),
        ("quad_wide_r28", "quad_wide with repeaters of drive 2 then 8",
         quads(paper, paper, wide_bypass, wide_bypass, drive8, paper)),
        ("quad_wide_r18", "quad_wide with repeaters of drive 1 then 8",
         quads(paper, paper, wide_bypass, wide_bypass, circuits.repeater_of_drive(1, 8), paper)),
        ("slice_wide_r2", "slices with the paper's bit, bypass 1.48/2.24 um, drive 2 then 4 after every slice",
         sliced(paper, paper, wide_bypass, (2, 4, 6, 8, 10, 12, 14), circuits.repeater_of_drive(2, 4), paper)),
    ]

    # groups for a carry that enters the launching bit (pkill, pprop)
    direct = replace(strong_bypass, direct=True)
    isolated_wide_pairs = replace(paper_wide_pairs, isolated=True)
    isolated_wide_carry = replace(isolated_wide_pairs, carry_n=1.48, carry_p=2.24)
    chains += [
        ("quad_strong_direct", "quad_strong_pairs with every enable one gate deep",
         quads(paper_wide_pairs, paper_wide_pairs, direct, direct, drive48, paper_wide_pairs)),
        ("quad_strong_isolated", "quad_strong_pairs with S isolated on every bit",
         quads(isolated_wide_pairs, isolated_wide_pairs, strong_bypass, strong_bypass, drive48, isolated_wide_pairs)),
        ("quad_strong_isolated_low", "quad_strong_pairs with S isolated on the lower bits and bit 15",
         quads(isolated_wide_pairs, paper_wide_pairs, strong_bypass, strong_bypass, drive48, isolated_wide_pairs)),
        ("quad_strong_isolated_r28", "quad_strong_isolated with repeaters of drive 2 then 8",
         quads(isolated_wide_pairs, isolated_wide_pairs, strong_bypass, strong_bypass, drive8, isolated_wide_pairs)),
        ("quad_strong_isolated_carry", "quad_strong_isolated with carry gates of 1.48/2.24 um",
         quads(isolated_wide_carry, isolated_wide_carry, strong_bypass, strong_bypass, drive48, isolated_wide_carry)),
        ("quad_direct_isolated", "quad_strong_direct with S isolated on every bit",
         quads(isolated_wide_pairs, isolated_wide_pairs, direct, direct, drive48, isolated_wide_pairs)),
        ("quad_direct_isolated_carry", "quad_direct_isolated with carry gates of 1.48/2.24 um",
         quads(isolated_wide_carry, isolated_wide_carry, direct, direct, drive48, isolated_wide_carry)),
    ]

    # sizes of the paper's bit inside quad_tuned_paper
    for name, description, widths in (
            ("qtp_carry_narrow", "carry gate 0.50/0.76 um", dict(carry_n=0.50, carry_p=0.76)),
            ("qtp_sum_narrow", "S devices 0.30/0.42 um", dict(sum_n=0.30, sum_p=0.42)),
            ("qtp_sum_wide", "S devices 0.55/0.84 um", dict(sum_n=0.55, sum_p=0.84)),
            ("qtp_pairs_min", "series pairs 0.30/0.42 um", dict(pair_n=0.30, pair_p=0.42))):
        bit = replace(paper_small, **widths)
        chains.append((name, f"quad_tuned_paper with {description}",
                       quads(bit, bit, wide_bypass, wide_bypass, drive48, bit)))
    return [Candidate(name, description, Chain(name, stages)) for name, description, stages in chains]
