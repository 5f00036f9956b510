/* osdi_probe: a diagnostic wrapper around one of the kit's OSDI model libraries (psp103.osdi).
 *
 * ngspice loads this library in place of the kit's (`osdi /path/to/osdi_probe.osdi` in .spiceinit); it loads
 * the library named by $PROBE_REAL, hands its descriptors to ngspice unchanged except for eval(), and logs to
 * $PROBE_LOG (default probe.log) every evaluation whose terminal voltages are not finite or lie beyond +/-20 V,
 * and every evaluation whose residuals come out not finite:
 *
 *   WILD t=<attempted time> <instance> <largest |V|>
 *   NONFINITE t=<attempted time> <instance> in=<inputs not finite> out=<residuals not finite>   (first 5)
 *   END t=<attempted time> next=<next attempted time> advanced|rejected|last evals=<n> wild=<n> max=<largest |V|>
 *
 * An END line closes each time point attempt that had such an evaluation; "rejected" means the next attempt
 * lies earlier (a step cut back), "last" that the run ended on it (next is then -1). Used for the diagnosis in doc/failures.md ("Runs stopped with 'timestep too
 * small' in co-simulation"); no bench or check depends on it. Build: make probe. */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdbool.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

/* the leading part of OSDI 0.4's descriptor, as far as eval */
typedef struct { char **names; double *vals; char **names_str; char **vals_str; } SimParas;
typedef struct { SimParas paras; double abstime; double *prev_solve; double *prev_state; double *next_state; uint32_t flags; } SimInfo;
typedef struct { char *name; char *units; char *residual_units; uint32_t resist_residual_off; uint32_t react_residual_off;
                 uint32_t resist_limit_rhs_off; uint32_t react_limit_rhs_off; bool is_flow; } Node;
typedef struct {
  char *name; uint32_t num_nodes; uint32_t num_terminals; Node *nodes;
  uint32_t num_jacobian_entries; void *jacobian_entries;
  uint32_t num_collapsible; void *collapsible; uint32_t collapsed_offset;
  void *noise_sources; uint32_t num_noise_src;
  uint32_t num_params; uint32_t num_instance_params; uint32_t num_opvars; void *param_opvar;
  uint32_t node_mapping_offset; uint32_t jacobian_ptr_resist_offset;
  uint32_t num_states; uint32_t state_idx_off; uint32_t bound_step_offset;
  uint32_t instance_size; uint32_t model_size;
  void *access; void *setup_model; void *setup_instance;
  uint32_t (*eval)(void *handle, void *inst, void *model, SimInfo *info);
} Desc;
typedef struct { uint32_t kind; char *name; } Handle;   /* ngspice's handle: kind, instance name */

#define MAX_DESC 8
#define WILD_VOLTS 20.0

uint32_t OSDI_VERSION_MAJOR, OSDI_VERSION_MINOR, OSDI_NUM_DESCRIPTORS, OSDI_DESCRIPTOR_SIZE;
uint32_t OSDI_NATURES_LEN, OSDI_DISCIPLINES_LEN, OSDI_ATTRIBUTES_LEN;
char OSDI_DESCRIPTORS[MAX_DESC * 4096];
char OSDI_NATURES[64 * 32], OSDI_DISCIPLINES[64 * 40], OSDI_ATTRIBUTES[256 * 24];
void *osdi_log;                       /* set by ngspice; passed on to the wrapped library */

static void *real;
static uint32_t (*orig_eval[MAX_DESC])(void *, void *, void *, SimInfo *);
static FILE *plog;
static double t_last = -1, ep_max;
static long ep_n, ep_wild, n_wild, n_bad;

/* closes the attempt at t_last, if it had runaway evaluations; next < 0 marks the end of the run */
static void end_attempt(double next) {
  if (ep_wild)
    fprintf(plog, "END t=%.9e next=%.9e %s evals=%ld wild=%ld max=%.3g\n", t_last, next,
            next < 0 ? "last" : next > t_last ? "advanced" : "rejected", ep_n, ep_wild, ep_max);
  ep_n = ep_wild = 0;
  ep_max = 0;
}

__attribute__((destructor)) static void fini(void) {
  if (plog) end_attempt(-1);
}

static uint32_t wrap(int k, void *handle, void *inst, void *model, SimInfo *info) {
  static void **rl;
  if (!rl) rl = dlsym(real, "osdi_log");
  if (rl && *rl != osdi_log) *rl = osdi_log;
  uint32_t ret = orig_eval[k](handle, inst, model, info);
  const Desc *d = (const Desc *)(OSDI_DESCRIPTORS + k * OSDI_DESCRIPTOR_SIZE);
  const uint32_t *map = (const uint32_t *)((char *)inst + d->node_mapping_offset);
  if (info->abstime != t_last) {
    end_attempt(info->abstime);
    t_last = info->abstime;
  }
  ep_n++;
  bool in_bad = false, out_bad = false;
  double vmax = 0;
  for (uint32_t i = 0; i < d->num_nodes; i++) {
    double v = info->prev_solve[map[i]];
    if (!isfinite(v)) in_bad = true;
    else if (!d->nodes[i].is_flow && fabs(v) > vmax) vmax = fabs(v);
    uint32_t o = d->nodes[i].resist_residual_off;
    if (o != UINT32_MAX && !isfinite(*(double *)((char *)inst + o))) out_bad = true;
    o = d->nodes[i].react_residual_off;
    if (o != UINT32_MAX && !isfinite(*(double *)((char *)inst + o))) out_bad = true;
  }
  if (vmax > ep_max) ep_max = vmax;
  if (in_bad || out_bad) {
    ep_wild++;
    if (n_bad++ < 5)
      fprintf(plog, "NONFINITE t=%.9e %s in=%d out=%d\n", info->abstime, ((Handle *)handle)->name, in_bad, out_bad);
  } else if (vmax > WILD_VOLTS) {
    ep_wild++;
    if (n_wild++ < 50000) fprintf(plog, "WILD t=%.9e %s %.3g\n", info->abstime, ((Handle *)handle)->name, vmax);
  }
  return ret;
}

#define W(k) static uint32_t w##k(void *h, void *i, void *m, SimInfo *s) { return wrap(k, h, i, m, s); }
W(0) W(1) W(2) W(3) W(4) W(5) W(6) W(7)
static uint32_t (*wraps[MAX_DESC])(void *, void *, void *, SimInfo *) = {w0, w1, w2, w3, w4, w5, w6, w7};

static void *need(const char *sym) {
  void *p = dlsym(real, sym);
  if (!p) { fprintf(stderr, "osdi_probe: %s has no %s\n", getenv("PROBE_REAL"), sym); abort(); }
  return p;
}

__attribute__((constructor)) static void init(void) {
  const char *path = getenv("PROBE_REAL");
  if (!path || !(real = dlopen(path, RTLD_NOW | RTLD_LOCAL))) {
    fprintf(stderr, "osdi_probe: set PROBE_REAL to a loadable OSDI library (%s)\n", path ? dlerror() : "unset");
    abort();
  }
  const char *lp = getenv("PROBE_LOG");
  if (!(plog = fopen(lp ? lp : "probe.log", "a"))) { perror("osdi_probe: log"); abort(); }
  setvbuf(plog, NULL, _IOLBF, 0);
  OSDI_VERSION_MAJOR = *(uint32_t *)need("OSDI_VERSION_MAJOR");
  OSDI_VERSION_MINOR = *(uint32_t *)need("OSDI_VERSION_MINOR");
  OSDI_NUM_DESCRIPTORS = *(uint32_t *)need("OSDI_NUM_DESCRIPTORS");
  OSDI_DESCRIPTOR_SIZE = *(uint32_t *)need("OSDI_DESCRIPTOR_SIZE");
  if (OSDI_VERSION_MAJOR != 0 || OSDI_VERSION_MINOR != 4 || OSDI_NUM_DESCRIPTORS > MAX_DESC ||
      OSDI_DESCRIPTOR_SIZE > 4096) {
    fprintf(stderr, "osdi_probe: OSDI %u.%u with %u descriptors of %u bytes is not the layout this wraps\n",
            OSDI_VERSION_MAJOR, OSDI_VERSION_MINOR, OSDI_NUM_DESCRIPTORS, OSDI_DESCRIPTOR_SIZE);
    abort();
  }
  memcpy(OSDI_DESCRIPTORS, need("OSDI_DESCRIPTORS"), (size_t)OSDI_NUM_DESCRIPTORS * OSDI_DESCRIPTOR_SIZE);
  for (uint32_t k = 0; k < OSDI_NUM_DESCRIPTORS; k++) {
    Desc *d = (Desc *)(OSDI_DESCRIPTORS + k * OSDI_DESCRIPTOR_SIZE);
    orig_eval[k] = d->eval;
    d->eval = wraps[k];
  }
  /* natures (32 bytes), disciplines (40) and attributes (24) are passed on as they are */
  OSDI_NATURES_LEN = *(uint32_t *)need("OSDI_NATURES_LEN");
  OSDI_DISCIPLINES_LEN = *(uint32_t *)need("OSDI_DISCIPLINES_LEN");
  OSDI_ATTRIBUTES_LEN = *(uint32_t *)need("OSDI_ATTRIBUTES_LEN");
  if (OSDI_NATURES_LEN > 64 || OSDI_DISCIPLINES_LEN > 64 || OSDI_ATTRIBUTES_LEN > 256) {
    fprintf(stderr, "osdi_probe: more natures, disciplines or attributes than room for them\n");
    abort();
  }
  memcpy(OSDI_NATURES, need("OSDI_NATURES"), OSDI_NATURES_LEN * 32);
  memcpy(OSDI_DISCIPLINES, need("OSDI_DISCIPLINES"), OSDI_DISCIPLINES_LEN * 40);
  memcpy(OSDI_ATTRIBUTES, need("OSDI_ATTRIBUTES"), OSDI_ATTRIBUTES_LEN * 24);
}
