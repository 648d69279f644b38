* code search for the Q = 40 code, shared by the filter benches
* expects .param code, a differential output on outp and outn, and a
* small-signal input of 1 V differential at the source (vsig ac 1)
.control
* results live in the const plot, which every later analysis can see
setplot const
let q_target = 40
* the Q = 40 code found at tt (ac bench, extracted core), kept fixed so that every corner
* also reports the Q and the stability of the code a user would program
let code_fixed = 33
let qv = vector(64)*0 - 1
let fv = vector(64)*0
let gv = vector(64)*0
let sv = vector(64)*0 - 1

let phase = 0
let lo = 0
let hi = 63
let code_max = 63
let code40 = 0
while phase < 7
  if phase = 0
    let c = 0
  end
  if phase = 1
    let c = 63
  end
  if phase = 2 | phase = 3
    let c = floor((lo + hi)/2)
  end
  if phase = 4
    let c = code_fixed
  end
  if phase = 5
    let c = max(code40 - 1, 0)
  end
  if phase = 6
    let c = min(code40 + 1, 63)
  end

  * one ac run per code, remembered
  if sv[c] < 0
    alterparam code = $&c
    reset
    ac lin 901 2.0e9 2.9e9
    let fr = real(frequency)
    let m = mag(v(outp) - v(outn))
    let ph = cph(v(outp) - v(outn))
    let n = length(m)
    if $?search_responses
      let vdiff = v(outp) - v(outn)
      set code_text = "$&c"
      wrdata search_code_{$code_text}.txt vdiff
    end

    let mx = 0
    let ipk = 0
    let i = 0
    while i < n
      if m[i] > mx
        let mx = m[i]
        let ipk = i
      end
      let i = i + 1
    end
    let thr = mx/sqrt(2)

    * 3 dB edges, linear between points
    let fl = -1
    let il = ipk
    while il > 0
      let il = il - 1
      if m[il] < thr
        let fl = fr[il] + (thr - m[il])/(m[il+1] - m[il])*(fr[il+1] - fr[il])
        break
      end
    end
    let fh = -1
    let ih = ipk
    while ih < n - 1
      let ih = ih + 1
      if m[ih] < thr
        let fh = fr[ih-1] + (m[ih-1] - thr)/(m[ih-1] - m[ih])*(fr[ih] - fr[ih-1])
        break
      end
    end

    * a pole pair in the right half plane turns the phase upward through the peak
    if fl > 0 & fh > 0 & ipk > 0 & ipk < n - 1
      let qv[c] = sqrt(fl*fh)/(fh - fl)
      let fv[c] = sqrt(fl*fh)
      let gv[c] = 20*log10(2*mx)
      if ph[ih] < ph[il]
        let sv[c] = 1
      else
        let sv[c] = 0
      end
    else
      let qv[c] = 0
      let fv[c] = fr[ipk]
      let gv[c] = 20*log10(2*mx)
      let sv[c] = 0
    end
    let qc = qv[c]
    let sc = sv[c]
    echo "search: code $&c q $&qc stable $&sc"
  end

  * a filter with no stable peak at code 0 has nothing to search
  if phase = 0 & sv[0] < 1
    echo "search: error: no stable band-pass peak at code 0 between 2.0 and 2.9 GHz"
    quit 1
  end

  * next step
  if phase = 6
    let phase = 7
  end
  if phase = 5
    let phase = 6
  end
  if phase = 4
    let code40 = 0
    let i = 0
    while i < 64
      if sv[i] > 0 & abs(qv[i] - q_target) < abs(qv[code40] - q_target)
        let code40 = i
      end
      let i = i + 1
    end
    let phase = 7
    if $?search_neighbours
      let phase = 5
    end
  end
  if phase = 3
    if sv[c] > 0 & qv[c] < q_target
      let lo = c
    else
      let hi = c
    end
    if hi - lo <= 1
      let phase = 4
    end
  end
  if phase = 2
    if sv[c] > 0
      let lo = c
    else
      let hi = c
    end
    if hi - lo <= 1
      let code_max = lo
      let lo = 0
      let hi = code_max
      let phase = 3
    end
  end
  if phase = 1
    if sv[c] > 0
      let code_max = 63
      let lo = 0
      let hi = 63
      let phase = 3
    else
      let lo = 0
      let hi = 63
      let phase = 2
    end
  end
  if phase = 0
    let phase = 1
  end
end

* code40 is the code nearest the target among the stable codes that were run
setplot const
let q40 = qv[code40]
let f040 = fv[code40]
let gain40 = gv[code40]
let q_code0 = qv[0]
let q_max = qv[code_max]
let q_fixed = qv[code_fixed]
let stable_fixed = sv[code_fixed]
echo "search: code40 $&code40 code_max $&code_max"

alterparam code = $&code40
reset
.endc
