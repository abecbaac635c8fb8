# ==============================================================================
# plant.py  Analog side of the loop for the logic bench
# ==============================================================================

import heapq
import itertools
import math
from collections import deque

import numpy as np

from jasil.model.parameters import BANDS, FINE_UNITS, KP_CODES
from jasil.model.twin import ModulatorTwin


class Plant:
    """DCO, dividers, sdm1 and detector, stepped edge by edge in Python.

    apply() takes the logic's outputs at the plant's present time, which is the
    end of the last advance(). The array retimes the fine count on every falling
    fb edge and shows it fine_delay_s later, and the modulator's bit drives the
    unit just above that count, following every divided edge after
    dither_delay_s. advance() returns the divided clock ("fb", level)
    at every divided edge and the retimed decision ("dec", 0 or 1) at every
    falling fb edge, in time order. Reference edges may be passed ahead of time
    and more than once, because each edge is sampled at its own time plus the
    detector offset, which lies before the edge when the offset is negative.
    """

    def __init__(self, params, seed=1, start_phase_s=0.0, coarse=8, fine=32, temp_c=None,
                 vdd=None, noise=True):
        params.check_runnable()
        self.params = params
        self.tap_cycles = params.division // 2
        self.rng = np.random.default_rng(seed)
        self.noise = bool(noise)
        self.temp_c = params.temp_c if temp_c is None else float(temp_c)
        self.vdd = params.vdd if vdd is None else float(vdd)
        self.table = params.band_table(self.temp_c, self.vdd)
        self.delay = params.divider_delay(self.temp_c)

        # logic outputs, the array's retimed count and the tank
        self.t = 0.0
        self.coarse = int(coarse)
        self.fine_count = self.array_count = self.tank_count = int(fine)
        self.kp = 0
        self.frac = 0
        self.load = False
        self.tank_updates = []
        self.update_order = itertools.count()
        self.apply(coarse, fine, 0, 0, False)

        # detector and modulator
        self.latch = 0
        self.pd_q = 0
        self.dec = 0
        self.pipeline = deque([0] * params.pipeline_cycles)
        self.modulator = ModulatorTwin()
        self.dither = 0
        self.tank_dither = 0
        self.held = False

        # DCO phase in cycles, first fb rise at start_phase_s when that exceeds the delay
        self.frequency_noise = 0.0
        f0 = self.frequency()
        self.theta = -(start_phase_s - self.delay) * f0
        self.next_edge = math.ceil(self.theta / self.tap_cycles)
        self.fb = 1 if (self.next_edge - 1) % 2 == 0 else 0
        self.last_rise = -math.inf
        self.last_fall = -math.inf

        # queues
        self.divided = deque()
        self.samples = deque()
        self.switches = deque()
        self.last_reference = -math.inf
        self.sigma_frequency = f0 * math.sqrt(params.dco_jitter_rate() * 2 * params.reference_hz)

    # --------------------------------------------------------------------------
    # Controls
    # --------------------------------------------------------------------------

    def apply(self, coarse, fine_count, kp, frac, load):
        if not (0 <= coarse < BANDS and 0 <= fine_count <= FINE_UNITS and 0 <= kp < KP_CODES
                and 0 <= frac <= 255):
            raise ValueError(f"codes out of range: coarse {coarse}, fine {fine_count}, kp {kp}, frac {frac}")
        self.coarse, self.fine_count, self.kp = int(coarse), int(fine_count), int(kp)
        self.frac, self.load = int(frac), bool(load)

    def hold_clock(self, held=True):
        """Stop the divided clock and the tap, as a dead divider would."""
        self.held = bool(held)
        if self.held:
            self.divided.clear()

    def set_temperature(self, temp_c):
        self.temp_c = float(temp_c)
        self.table = self.params.band_table(self.temp_c, self.vdd)
        self.delay = self.params.divider_delay(self.temp_c)

    def reset_modulator(self):
        self.modulator.reset()
        self.dither = 0
        self.tank_dither = 0
        self.tank_updates = [update for update in self.tank_updates if update[2] != "dither"]
        heapq.heapify(self.tank_updates)

    # --------------------------------------------------------------------------
    # Tank
    # --------------------------------------------------------------------------

    def _update_tank(self, delay, name, value):
        heapq.heappush(self.tank_updates, (self.t + delay, next(self.update_order), name, value))

    def frequency(self):
        p = self.params
        row = self.table[self.coarse]
        count = self.tank_count
        carry = p.dither_ratio * (row[count + 1] - row[count]) if count < FINE_UNITS else 0.0
        return (row[count] + self.tank_dither * carry
                + p.pstep_shift_hz[self.kp] + (self.pd_q - 0.5) * self.kp * p.pstep_hz
                + self.frequency_noise)

    # --------------------------------------------------------------------------
    # Stepping
    # --------------------------------------------------------------------------

    def next_event_s(self):
        """Time of the next fb or dec event if nothing changes the tank before it."""
        if self.held:
            return math.inf
        tap = (self.t + (self.tap_cycles * self.next_edge - self.theta) / self.frequency()
               + self.delay)
        return min(self.divided[0][0], tap) if self.divided else tap

    def _queue_references(self, edges):
        p = self.params
        jitter = p.detector_jitter_total_s() if self.noise else 0.0
        for edge in edges:
            edge = float(edge)
            if not math.isfinite(edge):
                raise ValueError("reference edges must be finite")
            if edge <= self.last_reference + 1e-15:
                continue
            self.last_reference = edge
            sample = edge + p.detector_offset_s + jitter * self.rng.standard_normal()
            self.samples.append((sample, edge))

    def advance(self, t_end_s, ref_edges_s=()):
        if not t_end_s >= self.t:
            raise ValueError(f"t_end {t_end_s} lies before the plant's time {self.t}")
        self._queue_references(ref_edges_s)
        p = self.params
        half_window = 0.5 * p.detector_window_s
        events = []

        while True:
            f = self.frequency()
            times = (
                self.t + (self.tap_cycles * self.next_edge - self.theta) / f,
                self.divided[0][0] if self.divided else math.inf,
                self.samples[0][0] + half_window if self.samples else math.inf,
                self.switches[0][0] if self.switches else math.inf,
                self.tank_updates[0][0] if self.tank_updates else math.inf,
            )
            when = min(times)
            kind = times.index(when)
            when = max(when, self.t)
            if when > t_end_s:
                self.theta += f * (t_end_s - self.t)
                self.t = t_end_s
                return events
            self.theta += f * (when - self.t)
            self.t = when

            if kind == 0:
                self._tap_edge()
            elif kind == 1:
                self._divided_edge(events)
            elif kind == 2:
                self._sample(half_window)
            elif kind == 3:
                _, self.latch, self.pd_q = self.switches.popleft()
            else:
                _, _, name, value = heapq.heappop(self.tank_updates)
                if name == "fine":
                    self.tank_count = value
                else:
                    self.tank_dither = value

    def _tap_edge(self):
        edge = self.next_edge
        self.next_edge += 1
        if self.noise:
            self.frequency_noise = self.sigma_frequency * self.rng.standard_normal()
        if not self.held:
            self.divided.append((self.t + self.delay, edge))

    def _divided_edge(self, events):
        _, edge = self.divided.popleft()
        self.dither = self.modulator.clock(self.load, self.frac)
        self._update_tank(self.params.dither_delay_s, "dither", self.dither)
        if edge % 2 == 0:
            self.fb = 1
            self.last_rise = self.t
            events.append((self.t, "fb", 1))
        else:
            self.fb = 0
            self.last_fall = self.t
            self.dec = self.latch
            if self.fine_count != self.array_count:
                self.array_count = self.fine_count
                self._update_tank(self.params.fine_delay_s, "fine", self.array_count)
            events.append((self.t, "fb", 0))
            events.append((self.t, "dec", self.dec))

    def _sample(self, half_window):
        sample, edge = self.samples.popleft()
        if sample - half_window < self.last_rise <= self.t:
            level = int(self.rng.integers(2))
        elif sample < self.last_fall <= self.t:
            level = 1
        else:
            level = self.fb
        decision = 0 if level else 1
        self.pipeline.append(decision)
        self.switches.append((max(edge + self.params.detector_latency_s, self.t), decision,
                              self.pipeline.popleft()))
