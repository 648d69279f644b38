* fine code search for the calibration, after search.sp (with search_neighbours set)
* the composite fine code is 4 code + qf (0 to 255); expects .param code and qf, a
* differential output on outp and outn, and vsig ac 1, as search.sp does.
* Bisection, by search.sp's peak-and-phase test, for the first unstable fine code
* (between 4 code_max and 4 code_max + 4) and for the fine code nearest Q = 40
* (between the coarse codes either side of Q = 40), then the fine codes two either
* side of it, so that every fine leg toggles. Each fine code run is printed as
* "fine_code N Q STABLE"; the bench computes the continuous codes and the Q steps.
.control
setplot const
let fq = vector(256)*0 - 1
let fs = vector(256)*0 - 1

* the coarse codes that search.sp ran are the fine codes 4 code
let i = 0
while i < 64
  if sv[i] > -1
    let fq[4*i] = qv[i]
    let fs[4*i] = sv[i]
    let fine_n = 4*i
    let fine_q = qv[i]
    let fine_s = sv[i]
    echo "fine_code $&fine_n $&fine_q $&fine_s"
  end
  let i = i + 1
end

if code_max > 62
  echo "search: error: every coarse code is stable, so there is no onset to find"
  quit 1
end

* the bracket of the Q = 40 fine code, from the coarse codes either side of code40
let c40_lo = code40
let c40_hi = code40 + 1
if qv[code40] >= q_target
  let c40_lo = code40 - 1
  let c40_hi = code40
end
if c40_lo < 0 | c40_hi > code_max
  echo "search: error: no stable coarse code on each side of Q = 40"
  quit 1
end
if qv[c40_lo] >= q_target | qv[c40_hi] < q_target
  echo "search: error: Q does not rise through 40 between codes $&c40_lo and $&c40_hi"
  quit 1
end

* phase 0: onset bisection; 1: Q = 40 bisection; 2: the fine codes around it
let phase = 0
let lo = 4*code_max
let hi = 4*code_max + 4
let k = -2
let n40 = 0
let fine_onset = -1
while phase < 3
  if phase < 2
    let f = floor((lo + hi)/2)
  else
    let f = n40 + k
  end

  if fs[f] < 0
    let fc = floor(f/4)
    let ff = f - 4*fc
    alterparam code = $&fc
    alterparam qf = $&ff
    reset
    ac lin 901 2.0e9 2.9e9
    let fr = real(frequency)
    let m = mag(v(outp) - v(outn))
    let ph = cph(v(outp) - v(outn))
    let n = length(m)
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
    * as in search.sp: a phase that rises through the peak marks an unstable code
    if fl > 0 & fh > 0 & ipk > 0 & ipk < n - 1
      let fq[f] = sqrt(fl*fh)/(fh - fl)
      if ph[ih] < ph[il]
        let fs[f] = 1
      else
        let fs[f] = 0
      end
    else
      let fq[f] = 0
      let fs[f] = 0
    end
    let fine_q = fq[f]
    let fine_s = fs[f]
    echo "fine_code $&f $&fine_q $&fine_s"
  end

  if phase = 2
    let k = k + 1
    if k > 2
      let phase = 3
    end
  end
  if phase = 1
    if fs[f] > 0 & fq[f] < q_target
      let lo = f
    else
      let hi = f
    end
    if hi - lo <= 1
      let n40 = lo
      if abs(fq[hi] - q_target) < abs(fq[lo] - q_target)
        let n40 = hi
      end
      let phase = 2
    end
  end
  if phase = 0
    if fs[f] > 0
      let lo = f
    else
      let hi = f
    end
    if hi - lo <= 1
      let fine_onset = hi
      let lo = 4*c40_lo
      let hi = 4*c40_hi
      let phase = 1
    end
  end
end
echo "fine_onset $&fine_onset"
echo "fine_n40 $&n40"
.endc
