"""Markdown tables of the chain-state bench's figures."""


def num(v, digits=3):
    if v is None:
        return "none"
    if v == 0:
        return "0"
    return f"{v:.{digits}g}" if abs(v) < 10 ** digits else f"{v:.0f}"


def chain_tables(found):
    out = []
    for end in found["ends"].values():
        pre = end["precharge"]
        out.append(f"CK high {end['high_ns']:g} ns, CK low {end['low_ns']:g} ns, VDD {pre['vdd']:g} V; "
                   f"drivers' input level {pre['level_mv']:.1f} mV, settled within {pre['settle_mv']:.3f} mV\n")
        out.append("| split (mV) | lowest level (% VDD) | highest level (% VDD) | EO idle peak (% VDD) | "
                   "EI idle peak (% VDD) |\n|---|---|---|---|---|")
        out.append(f"| {num(pre['split_mv'])} | {num(pre['min_level_pct'])} | {num(pre['max_level_pct'])} | "
                   f"{num(pre['eo_idle_pct'])} | {num(pre['ei_idle_pct'])} |\n")
        if "vectors" not in end:
            continue
        out.append("| A B | X, X_N at CK edge (mV) | CK to fall (ps) | CK to rise (ps) | stage (ps) | "
                   "CK to EO (ps) | EO less fall (ps) | EO less rise (ps) | EI to EO (ps) | void or note |\n"
                   "|---|---|---|---|---|---|---|---|---|---|")
        for v in end["vectors"]:
            why = "; ".join(v["void"] + v["errors"] + v["notes"] + ([v["eieo_reason"]] if v["eieo_reason"] else []))
            out.append(f"| {' '.join(v['vector'])} | {v['level_x']:.1f}, {v['level_xn']:.1f} | {num(v['fall'])} | "
                       f"{num(v['rise'])} | {num(v['stage'])} | {num(v['eo'])} | {num(v['eo_minus_fall'])} | "
                       f"{num(v['eo_minus_rise'])} | {num(v['eieo'])} | {why} |")
        out.append("")
        out.append("| A B | energy (fJ) | VDD only (fJ) | all-net (fJ) | CK driver (fJ) | EI driver (fJ) | "
                   "data inputs, net (fJ) | VDD current, end of CK high (uA) | end of CK low (uA) |\n"
                   "|---|---|---|---|---|---|---|---|---|")
        for v in end["vectors"]:
            out.append(f"| {' '.join(v['vector'])} | {num(v['energy'])} | {num(v['energy_vdd'])} | "
                       f"{num(v['energy_allnet'])} | {num(v['e_ck'])} | {num(v['e_ei'])} | {num(v['e_data'])} | "
                       f"{num(v['i_pre'])} | {num(v['i_eval'])} |")
        mean = sum(v["energy"] for v in end["vectors"]) / len(end["vectors"])
        out.append(f"\nEnergy per evaluation, mean of {len(end['vectors'])}: {mean:.3g} fJ. "
                   f"Idle VDD current: {num(end['i_pre_idle'])} uA at the end of CK high, "
                   f"{num(end['i_eval_idle'])} uA at the end of CK low.\n")
    return "\n".join(out) + "\n"
