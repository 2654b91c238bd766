import math

F_SER = 1.6e9
F_PAR = 8.7e9
# lowest frequency at which the bare input stage turns negative (slow corner, make pfsf)
BARE_STAGE_EDGE = 2.14e9


def series_resonance(l_fb, c_fb):
    return 1 / (2 * math.pi * math.sqrt(l_fb * c_fb))


def parallel_resonance(l_fb, c_fb, c_mu):
    return 1 / (2 * math.pi * math.sqrt(l_fb * c_fb * c_mu / (c_fb + c_mu)))


def design_l_fb(c_mu, f_par=F_PAR, f_ser=F_SER):
    w_par = 2 * math.pi * f_par
    w_ser = 2 * math.pi * f_ser
    return 1 / (c_mu * (w_par ** 2 - w_ser ** 2))


# the thesis prints w_ser unsquared here, a misprint
def design_c_fb(l_fb, f_ser=F_SER):
    return 1 / ((2 * math.pi * f_ser) ** 2 * l_fb)


def z_par(l_fb, c_fb, c_mu, r_total):
    return l_fb * c_fb / (r_total * c_mu * (c_fb + c_mu))


def pfsf_values(row):
    c_mu = row["c_mu_ff"] * 1e-15
    l_fb = row["l_fb_nh"] * 1e-9
    c_fb = row["c_fb_pf"] * 1e-12
    r_total = row["r_fb_ohm"] + row["r_lfb_ohm"]
    l_design = design_l_fb(c_mu)
    return {
        "f_ser_ghz": series_resonance(l_fb, c_fb) / 1e9,
        "f_par_ghz": parallel_resonance(l_fb, c_fb, c_mu) / 1e9,
        "l_fb_design_nh": l_design * 1e9,
        "c_fb_design_pf": design_c_fb(l_design) * 1e12,
        "r_total_ohm": r_total,
        "z_par_ohm": z_par(l_fb, c_fb, c_mu, r_total),
        "beta": row["g_m_ms"] * 1e-3 * row["r_pi_ohm"],
    }
