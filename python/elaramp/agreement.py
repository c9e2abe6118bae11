"""The model's output against the transistors' on the same record, sample by sample."""

import math
from dataclasses import dataclass

import numpy as np

from .spectrum import amplitudes
from .waveform import MeasurementError


@dataclass
class RecordDifference:
    rms: float           # volts, after each record's own mean is removed
    tone_rms: float      # volts, the transistors' tone
    offset: float        # volts, model mean less transistor mean
    difference_db: float


def _record(name, samples):
    if samples is None:
        raise MeasurementError(f"no {name} record")
    try:
        samples = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"the {name} record is not a list of numbers ({error})") from None
    if samples.ndim != 1 or samples.size < 8:
        raise MeasurementError(f"the {name} record is too short")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError(f"the {name} record holds NaN or infinite values")
    return samples


def record_difference(model, transistors, tone_periods):
    """Rms of model less transistors over the tone's rms, in dB.

    Both records hold the same instants of one coherent record with
    tone_periods whole periods of the tone. Each record's mean is removed,
    because the output is AC-coupled and the op-amp's offset is not in the
    model's vcm. Nothing else is fitted, so a delay or a gain between the
    two counts in full.
    """
    model = _record("model", model)
    transistors = _record("transistor", transistors)
    if model.shape != transistors.shape:
        raise MeasurementError(f"the model has {model.size} samples and the transistors {transistors.size}")
    if int(tone_periods) != tone_periods or not 0 < tone_periods < transistors.size / 2:
        raise MeasurementError("the tone must lie between DC and half the sample rate")

    tone_rms = float(amplitudes(transistors)[int(tone_periods)]) / math.sqrt(2)
    if not tone_rms > 0:
        raise MeasurementError("no tone in the transistor record")
    offset = float(model.mean() - transistors.mean())
    difference = (model - model.mean()) - (transistors - transistors.mean())
    rms = float(np.sqrt(np.mean(difference ** 2)))
    return RecordDifference(rms, tone_rms, offset, float(20 * math.log10(max(rms, 1e-30) / tone_rms)))
