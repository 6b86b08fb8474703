"""Frame-memory column model"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23


def kelvin(celsius):
    return celsius + 273.15


# Charge transfer

def feedback_factor(integration_capacitance, cell_capacitance, input_capacitance):
    # beta = Cint / (Cint + Cm + Cp)
    return integration_capacitance / (integration_capacitance + cell_capacitance + input_capacitance)


def closed_loop_factor(open_loop_gain, beta):
    # 1 / (1 + 1 / (A beta))
    return 1.0 / (1.0 + 1.0 / (open_loop_gain * beta))


def transfer_gain(cell_capacitance, integration_capacitance, open_loop_gain, input_capacitance):
    # G = (Cm / Cint) / (1 + 1 / (A beta)); a parasitic on S only lowers beta, because the
    # virtual ground ends where it started and so moves no charge
    beta = feedback_factor(integration_capacitance, cell_capacitance, input_capacitance)
    return cell_capacitance / integration_capacitance * closed_loop_factor(open_loop_gain, beta)


# Charge injection and clock feedthrough

def injection_step(channel_charge, share, capacitance):
    # dV = -share q_ch / C, electrons of an NMOS channel pull the held node down
    return -share * channel_charge / capacitance


def feedthrough_step(overlap_capacitance, gate_swing, capacitance):
    # dV = Cov dVg / (C + Cov)
    return overlap_capacitance * gate_swing / (capacitance + overlap_capacitance)


# Offsets

def residual_offset(offset_before, input_capacitance, flip_capacitance, switch_offset):
    # flip leaves Vos Cp / Cf of the stored offset, plus what the switches' charge leaves
    return offset_before * input_capacitance / flip_capacitance + switch_offset


# Droop

def droop(leakage, time, capacitance):
    # dV = I t / C
    return leakage * time / capacitance


# Front end

def front_end(signal, gain, bow):
    # stored step below the dark level: g v + b v^2, b from the pixel follower's body effect
    return gain * signal + bow * signal ** 2


def fit_front_end(signals, steps):
    """Gain and bow of a least-squares parabola through the origin."""
    signals = np.asarray(signals, dtype=float)
    matrix = np.column_stack([signals, signals ** 2])
    (gain, bow), *_ = np.linalg.lstsq(matrix, np.asarray(steps, dtype=float), rcond=None)
    return float(gain), float(bow)


def output(signal, gain, bow, transfer, offset, dummy, dark_row, select_slope=0.0):
    """Bus above VOUT0 for a pixel-model signal, full resolution after suppression.

    OUT - VOUT0 = offset + G (Vdummy - Vk). The dummy and a dark row are each left at their own
    written level, and a row below the dark one keeps less of its select's charge."""
    step = front_end(signal, gain, bow)
    cell = dark_row - step * (1.0 + select_slope)
    return offset + transfer * (dummy - cell)


# Temporal noise

def sampled_variance(capacitance, temperature, excess=1.0):
    # v^2 = excess k T / C
    return excess * BOLTZMANN * kelvin(temperature) / capacitance


def noise_sum(rms_terms):
    # sigma = sqrt(sum sigma_i^2) for independent terms
    return math.sqrt(sum(term ** 2 for term in rms_terms))


def read_noise(events, binned=False):
    """Output noise of one read, each event given as (rms at the output, kind).

    kind is 'cell' for an event of each cell, 'common' for one that both cells of a binned pair
    share (it adds coherently, twice the amplitude), and 'read' for one of the read itself."""
    variance = 0.0
    for rms, kind in events:
        if kind == "cell":
            variance += (2 if binned else 1) * rms ** 2
        elif kind == "common":
            variance += (4 if binned else 1) * rms ** 2
        elif kind == "read":
            variance += rms ** 2
        else:
            raise ValueError(f"unknown noise event kind {kind!r}")
    return math.sqrt(variance)


def noise_parts(events):
    """Unbinned read noise split into the part common to every row of a read and the part of each row.

    The common part (dummy clamp and write, az at S1, Cf storage) is frozen once a frame and shows as
    column stripes that change from frame to frame. The two parts add in quadrature to read_noise."""
    common = [rms for rms, kind in events if kind == "common"]
    each_row = [rms for rms, kind in events if kind != "common"]
    unknown = {kind for _, kind in events} - {"cell", "common", "read"}
    if unknown:
        raise ValueError(f"unknown noise event kind {sorted(unknown)[0]!r}")
    return noise_sum(common), noise_sum(each_row)


def snr_gain_db(events):
    # binning doubles the signal: 20 log10(2 sigma_1 / sigma_2)
    return 20 * math.log10(2 * read_noise(events) / read_noise(events, binned=True))
