"""Command bench `model`: block runs at the corner, then a Monte Carlo of 10,000 model DACs."""
import os
import sys

import numpy as np

from model import blockruns, decks, design, montecarlo, noise, spice, transfer

ARRAY_DRAWS = 8          # array draws pooled for sigma_u: the sample's own seed and seven derived from it
DACS = 10_000
MC_SEED = 20261222       # the Monte Carlo's stream: this number and the sample's seed
INL_LIMIT_LSB = 0.5
INL_STRETCH_LSB = 0.25
DNL_LIMIT_LSB = 0.5
NOISE_SPOT_HZ = 1e3


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VREF"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    seed = os.environ.get("SIGNOFF_SEED", "")
    if seed and not seed.isdigit():
        raise BenchError(f"SIGNOFF_SEED is not a seed: {seed!r}")
    try:
        vref = float(os.environ["SIGNOFF_VREF"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VREF is not a voltage: {os.environ['SIGNOFF_VREF']!r}") from None
    return {"folder": os.environ["SIGNOFF_DIR"], "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"], "vref": vref, "seed": int(seed) if seed else None,
            "root": os.getcwd()}


def block_runs(env):
    """Raw figures of the corner deck and of every array draw."""
    spectrum = os.path.join(env["folder"], "noise_spectrum.txt")
    if os.path.exists(spectrum):
        os.remove(spectrum)
    rref = decks.rref_instance(env["netlist"])
    main = spice.run(decks.main(env["header"], env["netlist"], env["root"], rref), "model_blocks",
                     env["folder"], decks.main_expected())
    draws = []
    if env["seed"] is None:
        return main, draws
    for draw in range(ARRAY_DRAWS):
        seed = None if draw == 0 else env["seed"] * 1000 + draw
        cells = spice.run(decks.mismatch(env["header"], env["netlist"], env["root"], seed),
                          f"model_array_{draw}", env["folder"], decks.mismatch_expected())
        draws.append([cells[name] for name in decks.cell_names()])
    return main, draws


def corner_figures(env, main, spectrum):
    """What the block runs give without mismatch, and the model's full scale against the transistors'."""
    z_unit = blockruns.output_impedance(main["m_ifs_hold_low"], main["m_ifs_hold_high"])
    sheet, heads = blockruns.resistor(main["m_r_a"], main["m_r_b"])
    r_ref = blockruns.r_ref(sheet, heads)
    ifs_model = design.full_scale_a(env["vref"], r_ref)
    ifs_transistor = main["m_ifs"]
    lsb = ifs_model / design.UNITS
    slope = blockruns.supply_slope(main["m_ifs_supply_low"], main["m_ifs_supply_high"])
    if main["m_rref_thermal"] <= 0:
        raise BenchError("R_REF makes no thermal noise in .noise: the noise estimate would leave it out")
    frequency, density = spectrum
    noise_rms = noise.integrated(frequency, density)
    if abs(noise_rms / main["m_onoise_total"] - 1) > 0.02:
        raise BenchError(f"integrated noise {noise_rms:.4g} A against ngspice's {main['m_onoise_total']:.4g} A")
    i_unit = ifs_model / design.UNITS
    nominal = transfer.output_current(montecarlo.cell_sums(np.zeros((1, design.UNITS))), i_unit, z_unit,
                                      design.R_LOAD_OHM, design.V_HOLD_DROP_V)
    values = {
        "fs_error_pct": 100 * abs(ifs_model - ifs_transistor) / ifs_transistor,
        "fs_error_signed_pct": 100 * (ifs_model - ifs_transistor) / ifs_transistor,
        "ifs_model_ua": 1e6 * ifs_model,
        "ifs_transistor_ua": 1e6 * ifs_transistor,
        "z_u_gohm": 1e-9 * z_unit,
        "inl_load_lsb": float(np.abs(transfer.inl(nominal)).max()),
        "r_ref_kohm": 1e-3 * r_ref,
        "r_ref_sheet_ohm_sq": sheet,
        "supply_rejection_ua_v": 1e6 * slope,
        "supply_shift_lsb": abs(slope) * (design.VDDA_RANGE_V[1] - design.VDDA_RANGE_V[0]) / lsb,
        "noise_rms_na_10hz_5mhz": 1e9 * noise_rms,
        "noise_rms_lsb_10hz_5mhz": noise_rms / lsb,
        "noise_density_pa_rthz_1khz": 1e12 * noise.spot(frequency, density, NOISE_SPOT_HZ),
        "noise_rref_share_pct_10hz_5mhz": 100 * (main["m_rref_thermal"] / noise_rms) ** 2,
    }
    return values, {"ifs_model": ifs_model, "i_unit": i_unit, "z_unit": z_unit}


def mismatch_figures(env, draws, corner):
    """Unit sigma pooled over the sample's array draws, then the Monte Carlo of model DACs it feeds."""
    sigma_u, sigma_error = blockruns.pooled_sigma(draws)
    ifs_sample = sum(draws[0])
    population = montecarlo.run(sigma_u, corner["i_unit"], corner["z_unit"], design.R_LOAD_OHM,
                                design.V_HOLD_DROP_V, DACS, [MC_SEED, env["seed"]])
    mid = design.CODES // 2
    inl_yield = population.inl_yield(INL_LIMIT_LSB)
    values = {
        "inl_yield_pct": 100 * inl_yield,
        "dnl_yield_pct": 100 * population.dnl_yield(DNL_LIMIT_LSB),
        "inl025_yield_pct": 100 * population.inl_yield(INL_STRETCH_LSB),
        "inl_yield_error_pct": 100 * montecarlo.yield_error(inl_yield, DACS),
        "sigma_u_pct": 100 * sigma_u,
        "sigma_u_sampling_error_pct": 100 * sigma_error * sigma_u,
        "inl_sigma_mid_lsb": float(population.inl[:, mid].std()),
        "dnl_sigma_carry_lsb": float(population.dnl[:, mid - 1].std()),
        "dnl_sigma_unit_step_lsb": float(population.dnl[:, mid].std()),
        "ifs_sample_ua": 1e6 * ifs_sample,
        "fs_error_sample_pct": 100 * (corner["ifs_model"] - ifs_sample) / ifs_sample,
    }
    return values, population


def write_distribution(path, population):
    with open(path, "w") as handle:
        handle.write("inl_max_lsb dnl_max_lsb\n")
        for inl_max, dnl_max in zip(population.inl_max, population.dnl_max):
            handle.write(f"{inl_max:.6g} {dnl_max:.6g}\n")


def main():
    try:
        env = environment()
        main_figures, draws = block_runs(env)
        spectrum = noise.read_spectrum(os.path.join(env["folder"], "noise_spectrum.txt"))
        values, corner = corner_figures(env, main_figures, spectrum)
        if draws:
            more, population = mismatch_figures(env, draws, corner)
            values.update(more)
            write_distribution(os.path.join(env["folder"], "model_mc.txt"), population)
    except (BenchError, decks.DeckError, spice.SimulationError, blockruns.BlockRunError, noise.NoiseError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("model: noise figures are estimates from .noise at a static full-scale code; "
          "ngspice has no periodic noise analysis")
    if not draws:
        print("model: no mismatch seed, so no unit sigma and no Monte Carlo in this run; "
              "the yield figures come from the mismatch samples")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
