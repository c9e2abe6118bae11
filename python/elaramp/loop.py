"""Small-signal state equations of the integrator and their fit to an AC run."""

from dataclasses import dataclass

import numpy as np

from .waveform import MeasurementError

# fitted in this order, in logarithms, so every value stays positive
FITTED = ("sum_capacitance", "load_capacitance", "stage1_gm", "stage1_conductance", "stage1_capacitance",
          "miller_capacitance", "miller_resistance", "stage2_gm", "stage2_conductance")

# design values, the fit's starting point
INITIAL = {
    "sum_capacitance": 0.5e-12,
    "load_capacitance": 10.1e-12,
    "stage1_gm": 7e-6,
    "stage1_conductance": 5e-9,
    "stage1_capacitance": 0.3e-12,
    "miller_capacitance": 2.9e-12,
    "miller_resistance": 30e3,
    "stage2_gm": 60e-6,
    "stage2_conductance": 30e-9,
}


@dataclass
class LoopFit:
    parameters: dict
    error_db: float        # worst magnitude error over the fitted band
    error_deg: float       # worst phase error


def matrices(parameters, capacitance, conductance):
    """E and G of E dx/dt = -G x + b i_in, x = (sum, out, first stage, Miller capacitor)."""
    p = parameters
    c, g = capacitance, conductance
    rz = 1 / p["miller_resistance"]
    e = np.array([
        [p["sum_capacitance"] + c, -c, 0, 0],
        [-c, p["load_capacitance"] + c, 0, 0],
        [0, 0, p["stage1_capacitance"], 0],
        [0, 0, 0, p["miller_capacitance"]],
    ])
    # miller branch current (a - o - m) / Rz
    gm = np.array([
        [g, -g, 0, 0],
        [-g, g + p["stage2_conductance"] + rz, p["stage2_gm"] - rz, rz],
        [-p["stage1_gm"], -rz, p["stage1_conductance"] + rz, -rz],
        [0, rz, -rz, rz],
    ])
    return e, gm


def transimpedance(parameters, frequencies, capacitance, conductance):
    """Voltage at out and at sum for 1 A into sum, at each frequency."""
    e, gm = matrices(parameters, capacitance, conductance)
    b = np.array([1.0, 0, 0, 0])
    response = np.array([np.linalg.solve(2j * np.pi * f * e + gm, b) for f in frequencies])
    return response[:, 1], response[:, 0]


def _residual(logs, frequencies, z_out, z_sum, capacitance, conductance):
    parameters = dict(zip(FITTED, np.exp(logs)))
    model_out, model_sum = transimpedance(parameters, frequencies, capacitance, conductance)
    ratio = np.concatenate([np.log(model_out / z_out), np.log(model_sum / z_sum)])
    return np.concatenate([ratio.real, ratio.imag])


def fit_loop(frequencies, z_out, z_sum, capacitance, conductance, iterations=60):
    """Levenberg-Marquardt fit of the op-amp's values to the measured transimpedances.

    capacitance and conductance are the bank and leak from their own runs and
    stay fixed. The residual is the complex logarithm of model over
    measurement, so magnitude and phase weigh alike at every frequency.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    z_out = np.asarray(z_out, dtype=complex)
    z_sum = np.asarray(z_sum, dtype=complex)
    if frequencies.size < 2 * len(FITTED) or z_out.shape != frequencies.shape or z_sum.shape != frequencies.shape:
        raise MeasurementError("the AC run has too few points for the loop fit")
    if not (np.all(np.isfinite(z_out)) and np.all(np.isfinite(z_sum))) or np.any(z_out == 0) or np.any(z_sum == 0):
        raise MeasurementError("the AC run holds zero, NaN or infinite values")
    if not capacitance > 0 or not conductance >= 0:
        raise MeasurementError("capacitance must be positive and conductance not negative")

    logs = np.log([INITIAL[name] for name in FITTED])
    args = (frequencies, z_out, z_sum, capacitance, conductance)
    residual = _residual(logs, *args)
    cost = residual @ residual
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((residual.size, logs.size))
        for index in range(logs.size):
            shifted = logs.copy()
            shifted[index] += 1e-6
            jacobian[:, index] = (_residual(shifted, *args) - residual) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        while True:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = logs + step
            trial_residual = _residual(trial, *args)
            trial_cost = trial_residual @ trial_residual
            if trial_cost < cost:
                logs, residual, cost = trial, trial_residual, trial_cost
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e9:
                break
        if damping > 1e9 or np.max(np.abs(step)) < 1e-7:
            break

    parameters = dict(zip(FITTED, np.exp(logs)))
    half = residual.size // 2
    error_db = float(np.max(np.abs(residual[:half])) * 20 / np.log(10))
    error_deg = float(np.max(np.abs(residual[half:])) * 180 / np.pi)
    return LoopFit(parameters, error_db, error_deg)
