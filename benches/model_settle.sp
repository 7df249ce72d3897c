column settling after the channel's own edge, for the model
.include $ROOT/benches/fixture_leaves.spice

.options method=gear reltol=1e-4 abstol=1e-16 chgtol=1e-18
.csparam release={trelease}
.csparam vmid={vdig/2}
.control
set num_threads=1
* The handover drives the column with tens of uA until x has recovered, then the
* column approaches its final value with a fast and a slow tail. The pulse and the
* slow tail are measured at a dim and a bright input, between which the model
* interpolates. The fast tail is measured at the dim input alone; its time constant
* goes as 1 / (bias + iph), the current at the mirror's input.
compose currents values 8n 3u
let bias = 100n
let t_pulse = vector(2)
let q_pulse = vector(2)
let a_slow = vector(2)
let tau_slow = vector(2)
let a_fast = 0
let tau_fast = 0
let index = 0
while index lt length(currents)
  let iph_value = currents[index]
  alterparam iph = $&iph_value
  reset
  let tstop = release + 0.2u + 1.6 * 72f / iph_value + 12u
  delete all
  stop when time > $&release when v(edge) > $&vmid
  tran 5n $&tstop 0 5n
  let t_start = -1
  meas tran t_start when v(rst)=$&vmid fall=1
  let t_edge = -1
  meas tran t_edge when v(edge)=$&vmid rise=1 from=$&t_start
  if t_start lt 0 or t_edge lt 0
    echo error: no comparator edge at $&iph_value A
    quit 1
  end

  * The 5 ns step places the pulse's end within a few ns.
  let t_end = t_edge + 12u
  delete all
  stop when time > $&t_end
  resume
  let t_final = t_edge + 11u
  meas tran icol_final avg i(vcol_src) from=$&t_final to=$&t_end
  let excess = i(vcol_src) - icol_final
  let t_peak_to = t_edge + 5u
  meas tran peak max excess from=$&t_edge to=$&t_peak_to
  let level = peak / 20
  let t_fall = -1
  meas tran t_fall when excess=$&level fall=last from=$&t_edge to=$&t_peak_to
  if peak le 0 or t_fall le t_edge
    echo error: no column pulse after the edge at $&iph_value A
    quit 1
  end
  meas tran charge integ excess from=$&t_edge to=$&t_fall

  * slow tail from 3 and 5 us after the edge, where the fast one has gone
  let t3 = t_edge + 3u
  let t5 = t_edge + 5u
  let t3_from = t3 - 50n
  let t3_to = t3 + 50n
  let t5_from = t5 - 50n
  let t5_to = t5 + 50n
  meas tran e3 avg excess from=$&t3_from to=$&t3_to
  meas tran e5 avg excess from=$&t5_from to=$&t5_to
  if e3 le 0 or e5 le 0 or e5 ge e3
    echo error: no slow tail at $&iph_value A
    quit 1
  end
  let slow_tau = 2u / ln(e3 / e5)
  let slow_amp = e3 * exp((t3 - t_fall) / slow_tau)

  * fast tail at 0.3 us after the pulse, where its size hardly moves with iph, and
  * at 0.6 us, both less the slow tail
  if index eq 0
    let tf1 = t_fall + 0.3u
    let tf2 = t_fall + 0.6u
    let tf1_from = tf1 - 10n
    let tf1_to = tf1 + 10n
    let tf2_from = tf2 - 10n
    let tf2_to = tf2 + 10n
    meas tran f1 avg excess from=$&tf1_from to=$&tf1_to
    meas tran f2 avg excess from=$&tf2_from to=$&tf2_to
    let r1 = f1 - slow_amp * exp(-0.3u / slow_tau)
    let r2 = f2 - slow_amp * exp(-0.6u / slow_tau)
    if r2 le 0 or r1 le r2
      echo error: no fast tail at $&iph_value A
      quit 1
    end
    let tau_fast[0] = 0.3u / ln(r1 / r2)
    let a_fast[0] = r1
  end

  let t_pulse[index] = t_fall - t_edge
  let q_pulse[index] = charge
  let a_slow[index] = slow_amp
  let tau_slow[index] = slow_tau
  let index = index + 1
end
let settle_i_dim = currents[0]
let settle_i_bright = currents[1]
let t_pulse_dim = t_pulse[0]
let t_pulse_bright = t_pulse[1]
let q_pulse_dim = q_pulse[0]
let q_pulse_bright = q_pulse[1]
let a_fast_dim = a_fast
let tau_fast_dim = tau_fast
let a_slow_dim = a_slow[0]
let a_slow_bright = a_slow[1]
let tau_slow_dim = tau_slow[0]
let tau_slow_bright = tau_slow[1]
print settle_i_dim settle_i_bright bias t_pulse_dim t_pulse_bright q_pulse_dim q_pulse_bright
print a_fast_dim tau_fast_dim a_slow_dim a_slow_bright tau_slow_dim tau_slow_bright
.endc
.end
