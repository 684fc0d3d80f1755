{% import "_ramp.sp.j2" as src %}
{% import "_pulse.sp.j2" as pulse %}
{% import "_judge.sp.j2" as judge %}
{% include "_header.sp.j2" %}

* SOURCES
* Every source is a pwl that the control block rewrites with alter, so a step needs no reset. The stored
* levels are those that the pins hold at the start of each transient, before its write.
V{{ related }} {{ related|lower }} 0 pwl(0 0 1 0)
{% for pin in pins %}
V{{ pin }} {{ pin|lower }} 0 pwl(0 0 1 0)
{% endfor %}
{{ src.held(storage) }}
* LOAD
Cload {{ output|lower }} 0 {{ load|spice }}

.control
set num_threads=1
set numdgt=12
{% for key in columns %}
compose c_{{ key }} values {{ searches|map(attribute=key)|vector }}
{% endfor %}

* SESSION VECTORS
* Every vector the loop sets is made here, before the first tran, so that it lives in the constant plot and
* survives the destroy that follows each transient.
let references = c_seed * 0
let results = c_seed * 0
let k = 0
let seed = 0
let w = 0
let x = 0
let phase = 0
let steps = 0
let widened = 0
let failed = 0
let floor = 0
let haslo = 0
let lo = 0
let hi = 0
let tqref = 1
let reused = 0
let opening = 0
let lead = 0
let tcap = 0
let tend = 0
let tdata = 0
let pw = 0
let tstop = 0
let ok = 0
let f = 0
{{ judge.vectors()|trim }}
let base = 0
let ordered = 0
let disordered = 0
let ma = 0
let mb = 0
let wa = 0
let wb = 0
let wc = 0
let wd = 0
let da = 0
let db = 0
let ca = 0
let cb = 0
let cc = 0
let cd = 0
let apex = 0
let peak = 0

while k < {{ searches|length }}

  * SEARCH SET-UP
  let rs = c_related_slew[k]
  let cs = c_constrained_slew[k]
  let sg = c_sign[k]
  let qe = c_expect[k]
  let settle = c_settle[k]
  let window = c_window[k]
  let push = c_push[k]
  let xmin = c_xmin[k]
  let late = c_late[k]
  let write = c_write[k]
  let prior = c_prior[k]
  let rest = c_rest[k]
  let clock0 = c_clock0[k]
  let clock1 = c_clock1[k]
  let opening = clock0 + c_open[k] * (clock1 - clock0)
{% for pin in pins %}
  let {{ pin }}_vs = c_{{ pin }}_vs[k]
  let {{ pin }}_v0 = c_{{ pin }}_v0[k]
  let {{ pin }}_v1 = c_{{ pin }}_v1[k]
{% endfor %}
  let seed = c_seed[k]
  if c_link[k] >= 0
    let seed = results[c_link[k]] + c_seed[k] - c_seed[c_link[k]]
  end
  let w = c_width[k]
  let x = c_long[k]
  let phase = 0
  let steps = 0
  let widened = 0
  let failed = 0
  let floor = 0
  let haslo = 0
  let lo = 0
  let hi = 0
  let tqref = 1
  let reused = 0
  let disordered = 0
  if c_reuse[k] >= 0
    let reused = 1
    let tqref = references[c_reuse[k]]
    if tqref <= 0
      let failed = 1
      let phase = 4
    end
  end

  while phase < 4
    let ok = 0
    let f = 0
    if reused > 0

      * SHARED REFERENCE
      * An earlier search of this deck with the same clock slew ran the capture at the long offset.
      let tq = tqref
      let ok = 1
      let reused = 0
    else

      * WRITE
      * Each tran starts from its own operating point, so each one writes the stored value with a full clock
      * pulse and moves the pins from their start levels to their pre-capture levels, before the pulse where
      * prior is set and after it otherwise. A floating node of the input stage leaks away from where the
      * pins' last edge left it, so the pins rest at their pre-capture levels for the row's rest, whatever
      * the write takes, before the capture begins. A row with open set starts with the clock inside its write
      * pulse and every pin already at its pre-capture level, so the operating point settles each node there.
      let ma = write / 2
      let wa = write / 2
      if prior > 0
        let wa = ma + cs / 0.6 + write / 2
      end
      let wb = wa + rs / 0.6
      let wc = wa + write
      let wd = wc + rs / 0.6
      if prior < 1
        let ma = wd + write / 2
      end
      let mb = ma + cs / 0.6
      let base = mb + rest
      if base < wd
        let base = wd
      end

      * ONE CAPTURE
      let lead = base + settle + rs / 1.2 + cs / 1.2
      if sg * x > 0
        let lead = lead + sg * x
      end
      let tcap = lead
      let tend = lead + window
      if sg = 0
        let tend = tend + x + rs / 1.2
        if late > 0
          let tcap = lead + x
        end
      else
        if sg * x < 0
          let tend = tend + cs / 1.2 - sg * x
        end
        let pw = tend
      end
      let tdata = lead - sg * x
      if sg = 0
{{ pulse.clock(related|lower, "lead", "x", "rs", "clock0", "clock1", "wa clock0 wb clock1 wc clock1 wd clock0")|trim|indent(8, true) }}
      else
        let ca = lead - rs / 1.2
        let cb = lead + rs / 1.2
        let cc = lead + pw - rs / 1.2
        let cd = lead + pw + rs / 1.2
        compose {{ related|lower }}_pwl values 0 opening wa opening wb clock1 wc clock1 wd clock0 ca clock0 cb clock1 cc clock1 cd clock0
        alter @v{{ related|lower }}[pwl] = {{ related|lower }}_pwl
      end
      let da = tdata - cs / 1.2
      let db = tdata + cs / 1.2
{% for pin in pins %}
{{ src.moved(pin|lower, pin ~ "_vs", "ma", "mb", pin ~ "_v0", "da", "db", pin ~ "_v1")|trim|indent(6, true) }}
{% endfor %}

      * ORDER
      * ngspice takes a pwl whose times run backwards without a word, so each joint that the row's columns
      * could reverse is checked, and a search that drew one fails.
      let ordered = (wa gt 0) * (wc gt wb) * (ca gt wd) * (mb gt ma) * (da gt mb) * (db gt da)
      if sg = 0
        let ordered = ordered * (x gt 0)
      else
        let ordered = ordered * (cb gt ca) * (cc gt cb)
      end
      if ordered < 1
        let disordered = disordered + 1
      end
      let tstop = tend + {{ (2 * tmax)|spice }}
      tran {{ tmax|spice }} $&tstop 0 {{ tmax|spice }}

      * READ AND DESTROY
{{ judge.read(output|lower, vdd)|trim|indent(6, true) }}
      let ok = 0
      if switched + crossed > 1
        if disturbed < 1
          let ok = 1
          if push > 0
            if phase > 0
              let f = tq / tqref - 1.1
              if f > 0
                let ok = 0
              end
            end
          end
        end
      end
      destroy all
    end

    * NEXT POINT
    if phase = 0
      if ok < 1
        let failed = 1
        let phase = 4
      else
        let tqref = tq
        let references[k] = tq
        let window = 2 * tq + rs
        let phase = 1
        let x = seed + w
        if c_clamp[k] > 0
          let x = xmin
        end
      end
    else
      let steps = steps + 1
      if phase < 3
        let widened = widened + 1
      end
      if phase = 1
        if ok > 0
          let hi = x
          let phase = 2
          if haslo > 0
            let phase = 3
          else
            let x = seed - w
            if c_clamp[k] > 0
              let phase = 4
            end
          end
        else
          let lo = x
          let haslo = 1
          let x = x + w
          let w = 2 * w
        end
      else
        if phase = 2
          if ok > 0
            let hi = x
            let x = x - w
            let w = 2 * w
          else
            let lo = x
            let haslo = 1
            let phase = 3
          end
        else
          if ok > 0
            let hi = x
          else
            let lo = x
          end
        end
      end

      * BISECTION
      if phase = 3
        if hi - lo <= {{ tolerance|spice }}
          let phase = 4
        else
          let x = (hi + lo) / 2
        end
      end
      if phase < 4
        if steps - widened >= {{ step_limit }}
          let failed = 1
          let phase = 4
        end
        if phase < 3
          if widened >= {{ widen_limit }}
            let failed = 1
            let phase = 4
          end
        end
      end
    end

    * FLOOR
    * No width below xmin is simulated, the first one after the reference run included. A search that
    * passes even at xmin has no fail to bracket, so it fails the run. A clamped search probes xmin first and
    * takes it as its result when it passes there.
    if phase < 3
      if x <= xmin
        if floor > 0
          let failed = 1
          let phase = 4
        else
          let x = xmin
          let floor = 1
        end
      end
    end
  end

  * RESULT
  let results[k] = hi
  let result_$&k = hi
  let lower_$&k = lo
  let steps_$&k = steps
  let widened_$&k = widened
  let failed_$&k = failed
  let floor_$&k = floor
  let reference_$&k = tqref
  let disordered_$&k = disordered
  print result_$&k
  print lower_$&k
  print steps_$&k
  print widened_$&k
  print failed_$&k
  print floor_$&k
  print reference_$&k
  print disordered_$&k
  let k = k + 1
end
.endc
.end
